* iw_por: power-on reset and brown-out monitor, top level wiring
.subckt iw_por VDD VSS T0 T1 T2 T3 MODE RST_N
xbias VDD VSS NB PB BOK iw_ibias
xvref VDD VSS NB PB BOK VREF OK iw_vref
xdiv VDD VSS T0 T1 T2 T3 HELD EN VTAP iw_divider
xcmp VDD VSS VREF VTAP NB PB EN GOOD HELD iw_comparator
xtmr VDD VSS NB PB HELD OK RST_N iw_timer

* strobed brown-out mode; with MODE low the logic passes GOOD on and holds EN high
xosc VDD VSS NB PB RUN CK iw_osc
xstb VDD VSS CK MODE RST_N GOOD EN HELD RUN iw_strobe

* estimated wire loads, 1 fF per 10 um of route
xwnb NB VSS cparasitic c=8f
xwpb PB VSS cparasitic c=8f
xwvref VREF VSS cparasitic c=3f
xwvtap VTAP VSS cparasitic c=3f
xwgood GOOD VSS cparasitic c=4f
xwheld HELD VSS cparasitic c=4f
xwen EN VSS cparasitic c=4f
xwok OK VSS cparasitic c=4f
xwbok BOK VSS cparasitic c=3f
xwck CK VSS cparasitic c=2f
xwrun RUN VSS cparasitic c=2f
.ends iw_por
