* mos-only threshold reference: a pmos diode near its zero-tc bias, referred to VDD, and its ok flag
.subckt iw_vref VDD VSS NB PB BOK VREF OK

* reference diode, 3 series units as one long device: IF 3.6, gm/ID 13 at 18 nA, the
* zero-tc bias with the beta-multiplier current. the channel's own transit time sets a tail
* on VREF after start-up, 1.5 us at ss 0 C with 1/40, and goes with L squared; 1/30 at one
* unit keeps the IF and most of the area that sets its share of the trip spread
xmra VREF VREF R1 VDD sg13_lv_pmos w=1u l=10u ng=1
xmrb R1 VREF R2 VDD sg13_lv_pmos w=1u l=10u ng=1
xmrc R2 VREF VDD VDD sg13_lv_pmos w=1u l=10u ng=1
* dummies at the row ends
xmdp1 VDD VDD VDD VDD sg13_lv_pmos w=1u l=10u ng=1
xmdp2 VDD VDD VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* reference current, one unit from NB, cascoded: the drop's supply sensitivity came
* from this sink's Early voltage of about 3 V. two 2/10 units in series, 40 um2 against
* the NB diode's 40 um2: each mV of their offset moves the trip by about 4 mV
xms1a RX NB S1 VSS sg13_lv_nmos w=2u l=10u ng=1
xms1b S1 NB VSS VSS sg13_lv_nmos w=2u l=10u ng=1
xmc VREF VC RX VSS sg13_lv_nmos w=3u l=1u ng=1
* dummy at the sink's open end; the cascode stands at the other
xmdn VSS VSS VSS VSS sg13_lv_nmos w=2u l=10u ng=1

* cascode bias, a quarter unit into a 4 x 0.15/10 diode at IF 2, VC about 0.25 V
xmv1 VC PB VDD VDD sg13_lv_pmos w=0.25u l=10u ng=1
xmva VC VC VA VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmvb VA VC VB VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmvc VB VC VD VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmvd VD VC VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* ok detector: the pull-up needs the supply above NB plus the drop of a 2 x 0.15/10 pmos at
* IF 4; threshold 0.60 V typ, 0.69 V ss 0 C, 0.56 V ff 70 C
xmo1 OB PB VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
xmta OC NO OB VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmtb OZ NO OC VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmo5 OZ NB VSS VSS sg13_lv_nmos w=0.25u l=10u ng=1

* the detector's stack gates hang on a copy of NB, one unit into a diode like the NB
* buffer's: its nodes creep for about 15 us as xmo1 enters triode, and on NB itself that
* pulled the bias 3 % off and held the start-up row above 5 us at 1.32 V
xmq1 NO PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1
xmqa NO NO Q1 VSS sg13_lv_nmos w=2u l=10u ng=1
xmqb Q1 NO VSS VSS sg13_lv_nmos w=2u l=10u ng=1

* ok = supply above the threshold and bias in regulation; long gates for little crossbar
xmo6 OZB OZ ON VSS sg13_lv_nmos w=0.15u l=1u ng=1
xmo7 ON BOK VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xmo8 OZB OZ VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
xmo9 OZB BOK VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
xmo10 OK OZB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xmo11 OK OZB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1

* clamp: VREF held low until OK, so a dead bias never reads as a good supply
xmcl VREF OZB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends iw_vref
