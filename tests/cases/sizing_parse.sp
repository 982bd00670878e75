* parser case: comments, continuations, units, other instances
.subckt iw_parse_a vdd vss out
xm1 out out vss vss sg13_lv_nmos w=1.5u l=0.5u ng=2 ; diode
XM2 out net1 vdd vdd sg13_lv_pmos
+ w=2.25e-6 l=500n
+ ng=1
r1 net1 vss 1meg
xbuf out net1 vdd vss some_cell
*xm9 out out vss vss sg13_lv_nmos w=9u l=9u ng=1
.ends iw_parse_a

.subckt iw_parse_b a b vss
xm1 a b vss vss sg13_lv_nmos w = 0.15u l = 10u ng=1 $ long
.ends
