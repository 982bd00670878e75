* strobe oscillator: two ramps of a cap_cmim each, a starved detector on each, one latch
.subckt iw_osc VDD VSS NB PB RUN CK

* charge, 1/12 of a bias unit from six half-width units in series, which track the unit over
* the corners. it is steered between the two ramps and never stops while RUN = 1: a stack for
* each ramp, switched on and off, kicked PB by 2 mV through its channel charge at each change
xmca CS1 PB VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
xmcb CS2 PB CS1 VDD sg13_lv_pmos w=0.5u l=10u ng=1
xmcc CS3 PB CS2 VDD sg13_lv_pmos w=0.5u l=10u ng=1
xmcd CS4 PB CS3 VDD sg13_lv_pmos w=0.5u l=10u ng=1
xmce CS5 PB CS4 VDD sg13_lv_pmos w=0.5u l=10u ng=1
xmcf CS PB CS5 VDD sg13_lv_pmos w=0.5u l=10u ng=1

* steering switches, stacked: one off device leaks 0.3 nA at ff, 70 C
xmosa OSW EO CS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmosb RO EO OSW VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmwsa WSW EW CS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmwsb RW EW WSW VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* ramps, 2.02 and 0.16 pF: the period over the window is their ratio plus one; stacked resets
* keep their leakage at ff, 70 C below 5 % of the charge
xmora RO EO OR1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmorb OR1 EO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xco RO VSS cap_cmim w=36.7u l=36.7u
xmwra RW EW WR1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmwrb WR1 EW VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcw RW VSS cap_cmim w=10.2u l=10.2u

* the sinks' bias of its own, from PB while RUN = 1: a four-high 0.15/10 stack into a diode of
* the sinks' geometry, 0.04 of a unit. hung on NB the sinks' gates slowed the bias's start-up at
* slow by 0.6 us, and their channel charge kicked NB at each trip
xmbpa BP1 PB VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmbpb BP2 PB BP1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmbpc BP3 PB BP2 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmbpd BPR PB BP3 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmbr BPR RUN NBL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmbna NBL NBL BN1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmbnb BN1 NBL BN2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmbnc BN2 NBL BN3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmbnd BN3 NBL VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* off-phase detector: trips where the pmos can no longer carry the starved sink, 0.14-0.34 V
* below VDD, so the swing grows with supply and temperature as the bias current does and the
* window follows the string's time constant. the input nmos pair cuts the sink while the ramp is low
xmotp TO RO VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmotna TO RO NO1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmotnb NO1 RO SO1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmotsa SO1 NBL SO2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmotsb SO2 NBL SO3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmotsc SO3 NBL SO4 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmotsd SO4 NBL VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
* boost: once TO falls, a second starved stage pulls it to VSS until the ramp resets
xmobpa PO1 TO VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmobpb BO TO PO1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmobn BO NBL VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmobx TO BO TOB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmoby TOB RO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* window detector, as the off-phase one
xmwtp TW RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmwtna TW RW NW1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmwtnb NW1 RW SW1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmwtsa SW1 NBL SW2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmwtsb SW2 NBL SW3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmwtsc SW3 NBL SW4 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmwtsd SW4 NBL VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
* boost: once TW falls, a second starved stage pulls it to VSS until the ramp resets
xmwbpa PW1 TW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmwbpb BW TW PW1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmwbn BW NBL VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xmwbx TW BW TWB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmwby TWB RW VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* latch: TO sets the window, TW or RUN = 0 ends it
xmq1 Q TO QN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmq2 QN1 QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* Q rests low, so its pull-ups are stacked: two off devices in parallel leaked 0.8 nA at ff, 70 C
xmq3a QP1 TO VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmq3b Q TO QP1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmq4a QP2 QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmq4b Q QB QP2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmqb1 QB TW QBN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmqb2 QBN1 Q QBN2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmqb3 QBN2 RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmqb4 QB TW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmqb5 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmqb6 QB RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* ramp enables, active low: EO = not (RUN and not Q), EW = not (RUN and Q)
xmeo1a EO RUN EON2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmeo1b EON2 RUN EON1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmeo2 EON1 QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmeo3 EO RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmeo4 EO QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmew1 EW RUN EWN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmew2 EWN1 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmew3 EW RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xmew4 EW Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* output for a gate input and wire; the pull-up is stacked, as it is off while idle
xmck1 CK QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmck2 CK1 QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmck3 CK QB CK1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends iw_osc
