* two-stage comparator, moderate-inversion nmos pair, regenerative by a switched feed into O1;
* GOOD = 1 while INP > INM; HELD (the register's state) holds the hysteresis feed on
.subckt iw_comparator VDD VSS INP INM NB PB EN GOOD HELD

* tail, 1.5 bias units, 27 nA; EN opens it
xmt1 TS NB VSS VSS sg13_lv_nmos w=1.5u l=10u ng=1
xme1 TAIL EN TS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* input pair, 13.5 nA a side: IF 0.8, gm/ID 21 in moderate inversion for offset against speed,
* two series 0.6/10 halves; 12 um2 a side
xm1a D1 INP M1 VSS sg13_lv_nmos w=0.6u l=10u ng=1
xm1b M1 INP TAIL VSS sg13_lv_nmos w=0.6u l=10u ng=1
xm2a O1 INM M2 VSS sg13_lv_nmos w=0.6u l=10u ng=1
xm2b M2 INM TAIL VSS sg13_lv_nmos w=0.6u l=10u ng=1
* layout dummies at the array's ends, shorted
xdn1 VSS VSS VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
xdn2 VSS VSS VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1

* pmos mirror load, IF 3, gm/ID 14: lower gm than the pair keeps its offset share small;
* two parallel 0.15/10 halves a side for the common centroid. 3 um2 a side: at 12 um2 the
* gates on D1 set a mirror pole of about 0.9 us and the assert at typ took 1.1 us
xm3a D1 D1 VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xm3b D1 D1 VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xm4a O1 D1 VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xm4b O1 D1 VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
* layout dummies at the array's ends, shorted
xdp1 VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xdp2 VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1

* hysteresis: a 0.15/50 stack from PB feeds O1 (0.45 nA at tt 27 C, 0.16 at ss 0 C, 1.3 at ff 70 C,
* schematic), 2.0, 1.3 and 1.9 mV at the input on a 0.02 mV/us sweep. its switches sit at the
* VDD end, so O1 carries none: one on while O2 is low, so O2 and GOOD snap through mid-supply on
* a rising input; one on while HELD is high, so in the strobed mode a window wakes with the feed of
* the last sample and reads the always-on falling trip (HELD is GOOD in the always-on mode)
xmsa HT O2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmsb HT HB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmha H1 PB HT VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmhb H2 PB H1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmhc H3 PB H2 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmhd H4 PB H3 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmhe O1 PB H4 VDD sg13_lv_pmos w=0.15u l=10u ng=1
* HELD inverted for its switch; a logic level, so no standing current
xmin HB HELD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmip HB HELD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* second stage, pmos common source against one bias unit; short, so O1 carries little charge
xm5 O2 O1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
xm6a S6 NB VSS VSS sg13_lv_nmos w=1u l=10u ng=1
xme2 O2 EN S6 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* off state: with EN low a weak pull-up holds o2 high, so GOOD reads bad and never floats. it is
* long on purpose: GOOD then falls tens of ns after EN, and the register that samples GOOD at the
* edge that drops EN keeps its hold time
xmeu O2 EN VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1

* power-up default: o2 follows the supply, so GOOD starts low
xcu VDD O2 cap_cmim w=3u l=3u

* output inverter
xm7 GOOD O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm8 GOOD O2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends iw_comparator
