* mos-only threshold reference: a pmos diode near its zero-tc bias, referred to VDD, and its ok flag
.subckt iw_vref VDD VSS NB PB BOK VREF OK

* reference diode, two 0.8/10 units as one 0.8/20: IF 3.0, gm/ID 14 at 18 nA, near the zero-tc
* bias with the beta-multiplier current (0.7 um left the fast corner's trip 17 mV up at 70 C).
* the channel's transit time sets a tail on VREF after start-up that goes with L squared: 20 um
* settles 0.5 us sooner than the 30 um of 1/30 at ss 0 C
xmra VREF VREF R1 VDD sg13_lv_pmos w=0.8u l=10u ng=1
xmrb R1 VREF VDD VDD sg13_lv_pmos w=0.8u l=10u ng=1
* dummies at the row ends
xmdp1 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=10u ng=1
xmdp2 VDD VDD VDD VDD sg13_lv_pmos w=0.8u l=10u ng=1

* reference current, one unit from NB as four 0.5/20 stacks, cascoded. the kit's statistics
* draw the narrow-width threshold apart from the wide one: 0.5 um keeps the drop's sigma near the
* wide sink's (14.6 against 14.0 mV, 60 die; 16.5 mV with 0.3 um) and still takes out enough of
* the diode's shift between the ss and ff corners for the nine corner combinations (1.31:1)
xms1a RX NB S1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xms1b S1 NB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xms2a RX NB S2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xms2b S2 NB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xms3a RX NB S3 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xms3b S3 NB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xms4a RX NB S4 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xms4b S4 NB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xmc VREF VC RX VSS sg13_lv_nmos w=3u l=1u ng=1
* slew feed: on a supply fall the cap pulls RX down and the cascode sinks C dV/dt more from VREF,
* about what VREF's 100 fF to VSS needs (54 fF: 5 nA at 0.1 V/us, against the 9 nA sink of ss 0 C)
xcf VDD RX cap_cmim w=6u l=6u
* RX held at VSS until OK, as VREF is: else the cap lifts it with the supply at power-up
* short: a 1 um channel's low threshold leaked 4 mV of drop at ff 70 C
xmcr RX OZB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* dummies at the sink row's ends
xmdn1 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xmdn2 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1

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
* pull-down, a quarter unit as a 1/40 stack: a single 0.25/10 drew more than the pull-up at
* ff, where the narrow channel's threshold falls, and held OK low in 6 of 100 mismatch samples
xmo5a OZ NB O51 VSS sg13_lv_nmos w=1u l=10u ng=1
xmo5b O51 NB O52 VSS sg13_lv_nmos w=1u l=10u ng=1
xmo5c O52 NB O53 VSS sg13_lv_nmos w=1u l=10u ng=1
xmo5d O53 NB VSS VSS sg13_lv_nmos w=1u l=10u ng=1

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
