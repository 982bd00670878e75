* beta-multiplier current reference, weak inversion
.subckt iw_ibias VDD VSS NB PB

* nmos pair, ratio 8, unit at IF 0.17 for 10 nA
xm1 NB NB VSS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2a PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2b PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2c PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2d PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2e PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2f PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2g PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1
xm2h PB NB RS VSS sg13_lv_nmos w=1u l=10u ng=1

* pmos mirror, IF 0.4
xm3 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1
xm4 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* degeneration, n UT ln 8 / 10 nA = 7 Mohm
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

* start-up: kick from the supply edge, cleared once the bias runs
xcs VDD SX cap_cmim w=6u l=6u
xms1 PB SX VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
xms2 SX AL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* alive flag, 0.75 nA: high once the pmos mirror conducts
xmu AL PB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
xmda AL NB MA VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmdb MA NB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
.ends iw_ibias
