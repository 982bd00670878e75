* release timer: current-starved charge of a cap_cmim, Schmitt detector, reset driver
.subckt iw_timer VDD VSS NB PB GOOD OK RST_N

* start = GOOD and OK
xmn1 SB GOOD SN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn2 SN1 OK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp1 SB GOOD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmp2 SB OK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* charge, one bias unit (18 nA, IF 1.2) through a switch that start opens
xmc1 CA PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1
xmcs VC SB CA VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* fast discharge while not started, short channel keeps leakage at pA
xmd VC SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* timing cap, 0.52 pF: the release lies about 1.5 times inside the 5-50 us window at slow and at fast
xc VC VSS cap_cmim w=18.6u l=18.6u

* schmitt trigger, long channels limit the crossbar current on the slow edge
xms1 DB VC SS1 VSS sg13_lv_nmos w=0.15u l=5u ng=1
xms2 SS1 VC VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1
xms3 SS1 DB VDD VSS sg13_lv_nmos w=0.15u l=2u ng=1
xms4 DB VC SP1 VDD sg13_lv_pmos w=0.15u l=5u ng=1
xms5 SP1 VC VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1
xms6 SP1 DB VSS VDD sg13_lv_pmos w=0.15u l=2u ng=1

* start and done buffers
xmi3 START SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmi4 START SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmi1 DONE DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmi2 DONE DB SD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* done rises through half a bias unit into 30 fF, 1-3 us, so that GOOD falls first when a
* fast sag crosses the trip while the timer is part charged
xmdl SD PB VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
xcd DONE VSS cap_cmim w=4.5u l=4.5u

* rst_n = start and done
xmg1 RB START SG1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmg2 SG1 DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmg3 RB START VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmg4 RB DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* reset driver for 50 fF; RB defaults high, so the wide pull-down holds reset
xmo1 RST_N RB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmo2 RST_N RB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends iw_timer
