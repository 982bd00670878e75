* beta-multiplier current reference near weak inversion, with start-up kick and bias-ok flag
.subckt iw_ibias VDD VSS NB PB BOK

* nmos pair, ratio 8: unit IF 0.16, gm/ID 28, 9 nA; eight separate units for matching
xm1 NB NB VSS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2a PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2b PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2c PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2d PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2e PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2f PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2g PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2h PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1

* pmos mirror, IF 0.6, gm/ID 22: moderate inversion for matching
xm3 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1
xm4 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* degeneration, n UT ln 8 = 68 mV across 7.1 Mohm of rhigh
xr1 RS R1 VSS rhigh w=0.5u l=100u b=0
xr2 R1 R2 VSS rhigh w=0.5u l=100u b=0
xr3 R2 R3 VSS rhigh w=0.5u l=100u b=0
xr4 R3 R4 VSS rhigh w=0.5u l=100u b=0
xr5 R4 R5 VSS rhigh w=0.5u l=100u b=0
xr6 R5 R6 VSS rhigh w=0.5u l=100u b=0
xr7 R6 R7 VSS rhigh w=0.5u l=100u b=0
xr8 R7 R8 VSS rhigh w=0.5u l=100u b=0
xr9 R8 R9 VSS rhigh w=0.5u l=100u b=0
xr10 R9 R10 VSS rhigh w=0.5u l=100u b=0
xr11 R10 R11 VSS rhigh w=0.5u l=100u b=0
xr12 R11 R12 VSS rhigh w=0.5u l=100u b=0
xr13 R12 R13 VSS rhigh w=0.5u l=100u b=0
xr14 R13 R14 VSS rhigh w=0.5u l=100u b=0
xr15 R14 R15 VSS rhigh w=0.5u l=100u b=0
xr16 R15 R16 VSS rhigh w=0.5u l=100u b=0
xr17 R16 R17 VSS rhigh w=0.5u l=100u b=0
xr18 R17 R18 VSS rhigh w=0.5u l=100u b=0
xr19 R18 R19 VSS rhigh w=0.5u l=100u b=0
xr20 R19 R20 VSS rhigh w=0.5u l=100u b=0
xr21 R20 R21 VSS rhigh w=0.5u l=100u b=0
xr22 R21 R22 VSS rhigh w=0.5u l=100u b=0
xr23 R22 R23 VSS rhigh w=0.5u l=100u b=0
xr24 R23 VSS VSS rhigh w=0.5u l=100u b=0

* start-up: the supply edge lifts SX through 150 fF; the kick (four 0.15/10 units, tens of nA)
* pulls PB until BK rises, and re-arms after any collapse
xcs VDD SX cap_cmim w=10u l=10u
xmka PB SX SK1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmkb SK1 SX SK2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmkc SK2 SX SK3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmkd SK3 SX VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xms2 SX BK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* bias-ok flag: one degenerated unit against 0.6 of a unit; the unit wins below 55 % of the
* regulated current, and with 0.75 R it falls to 0.48 of a unit once the loop regulates.
* both sides are taken from NB, because PB runs ahead of NB while the NB gates charge
xmbn BP NB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
xmbp BP BP VDD VDD sg13_lv_pmos w=1u l=10u ng=1
xmbu BK BP VDD VDD sg13_lv_pmos w=1u l=10u ng=1
xmbd BK NB RB VSS sg13_lv_nmos w=1u l=10u ng=1

* leaker: an off nmos whose leakage outweighs the pmos side's, so a dead bias reads not ok
xmbl BK VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xrd1 RB D1 VSS rhigh w=0.5u l=100u b=0
xrd2 D1 D2 VSS rhigh w=0.5u l=100u b=0
xrd3 D2 D3 VSS rhigh w=0.5u l=100u b=0
xrd4 D3 D4 VSS rhigh w=0.5u l=100u b=0
xrd5 D4 D5 VSS rhigh w=0.5u l=100u b=0
xrd6 D5 D6 VSS rhigh w=0.5u l=100u b=0
xrd7 D6 D7 VSS rhigh w=0.5u l=100u b=0
xrd8 D7 D8 VSS rhigh w=0.5u l=100u b=0
xrd9 D8 D9 VSS rhigh w=0.5u l=100u b=0
xrd10 D9 D10 VSS rhigh w=0.5u l=100u b=0
xrd11 D10 D11 VSS rhigh w=0.5u l=100u b=0
xrd12 D11 D12 VSS rhigh w=0.5u l=100u b=0
xrd13 D12 D13 VSS rhigh w=0.5u l=100u b=0
xrd14 D13 D14 VSS rhigh w=0.5u l=100u b=0
xrd15 D14 D15 VSS rhigh w=0.5u l=100u b=0
xrd16 D15 D16 VSS rhigh w=0.5u l=100u b=0
xrd17 D16 D17 VSS rhigh w=0.5u l=100u b=0
xrd18 D17 VSS VSS rhigh w=0.5u l=100u b=0
xmbi1 BKB BK VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xmbi2 BKB BK VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
xmbi3 BOK BKB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xmbi4 BOK BKB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
.ends iw_ibias
