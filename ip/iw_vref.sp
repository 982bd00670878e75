* mos-only threshold reference, two stacked diodes near their zero-tc bias, and its ok flag
.subckt iw_vref VDD VSS NB PB VREF OK

* reference current, mirror of the bias
xmp1 VREF PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* upper diode
xmr2a VREF VREF R2A VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmr2b R2A VREF R2B VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmr2c R2B VREF R2C VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmr2d R2C VREF VMID VSS sg13_lv_nmos w=0.15u l=10u ng=1

* lower diode
xmr1a VMID VMID R1A VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmr1b R1A VMID R1B VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmr1c R1B VMID R1C VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmr1d R1C VMID VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* ok detector: pull-up needs the supply above vmid plus two pmos drops
xmo1 OA PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1
xmo2 OZ VMID OA VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmo3 OZ NB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1

* ok buffer
xmo4 OZB OZ VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xmo5 OZB OZ VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
xmo6 OK OZB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xmo7 OK OZB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
.ends iw_vref
