* example cell for the sizing check, see sizing/devices.toml
.subckt iw_example vdd vss inp inn out bias
xm1 mirror inp tail vss sg13_lv_nmos w=0.37u l=1u ng=1
xm2 out inn tail vss sg13_lv_nmos w=0.37u l=1u ng=1

* mirror load
xm3 mirror mirror vdd vdd sg13_lv_pmos w=0.27u l=2u ng=1
xm4 out mirror vdd vdd sg13_lv_pmos w=0.27u l=2u ng=1

* tail, two series units
xm5a tail bias mid vss sg13_lv_nmos w=0.28u l=4u ng=1
xm5b mid bias vss vss sg13_lv_nmos w=0.28u l=4u ng=1
.ends iw_example
