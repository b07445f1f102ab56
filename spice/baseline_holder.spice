.subckt baseline_holder sense correction vbl freeze error_out hold ready ibias vdda vss

* bias
XMbias ibias ibias vss vss sg13_hv_nmos w=4u l=1u $ 10 uA reference diode
XMref_sink pbias ibias vss vss sg13_hv_nmos w=0.4u l=1u $ 1 uA
XMref_diode pbias pbias vdda vdda sg13_hv_pmos w=4u l=4u
XMtail error_tail pbias vdda vdda sg13_hv_pmos w=1u l=10u $ 160 nA, pair in weak inversion

* freeze
* Freezing moves the error input from sense to vbl, so no switch charge lands on the hold capacitor.
XMsense_switch sense freeze_b error_input vss sg13_hv_nmos w=0.5u l=0.45u
XMvbl_switch vbl freeze error_input vss sg13_hv_nmos w=0.5u l=0.45u
XMfreeze_n freeze_b freeze vss vss sg13_hv_nmos w=0.5u l=0.45u
XMfreeze_p freeze_b freeze vdda vdda sg13_hv_pmos w=1u l=0.4u

* error transconductor
* Both pair currents reach the output through 1:1 mirrors into a 20 pF capacitor, which sets the
* 1 to 3 us loop time constant. The weak-inversion pair clips near 60 mV of error.
* Matched pmos followers lift both inputs by about 0.6 V, so the pair keeps its drains saturated
* with the integrator output at 0 V, as it is while the input source's gate filter charges at
* power-up, and the loop cannot lock up there with the correction fully on.
XMshift_sense_source shifted_sense pbias vdda vdda sg13_hv_pmos w=1u l=10u $ 160 nA
XMshift_sense vss error_input shifted_sense shifted_sense sg13_hv_pmos w=20u l=4u
XMshift_ref_source shifted_ref pbias vdda vdda sg13_hv_pmos w=1u l=10u
XMshift_ref vss vbl shifted_ref shifted_ref sg13_hv_pmos w=20u l=4u
XMpair_sense diode_sense shifted_sense error_tail error_tail sg13_hv_pmos w=20u l=4u $ weak inversion, large against flicker
XMpair_ref diode_ref shifted_ref error_tail error_tail sg13_hv_pmos w=20u l=4u
XMdiode_sense diode_sense diode_sense vss vss sg13_hv_nmos w=2u l=20u $ low gm against the pair's
XMdiode_ref diode_ref diode_ref vss vss sg13_hv_nmos w=2u l=20u
XMsink_out error_out diode_ref vss vss sg13_hv_nmos w=2u l=20u
XMsink_turn source_diode diode_sense vss vss sg13_hv_nmos w=2u l=20u
XMsource_diode source_diode source_diode vdda vdda sg13_hv_pmos w=2u l=20u
XMsource_out error_out source_diode vdda vdda sg13_hv_pmos w=2u l=20u

* hold capacitor
XChold vdda hold vdda vdda sg13_hv_pmos w=240u l=20u ng=12 $ 20 pF of thick oxide, to vdda like the output gate, which keeps it inverted

* start-up output mirrors, until ready
* Extra output mirrors, with the pair at its own bias, slew 20 pF about twenty times faster.
* The integrator's start-up soft reset keeps this loop's crossover below its pole.
* Both switches are nmos, so they open together. The control turns over in about a
* microsecond, as the integrator's and the input source's do, so all three leave the
* start-up state on one slow edge.
XMstart_n start ready vss vss sg13_hv_nmos w=0.5u l=40u
XMstart_p start ready vdda vdda sg13_hv_pmos w=0.5u l=40u
XCstart start vss cap_cmim w=18u l=18u $ 0.5 pF
XMsink_start sink_start diode_ref vss vss sg13_hv_nmos w=8u l=4u $ shorter than the diode, so its gate loads the diode little
XMsink_switch error_out start sink_start vss sg13_hv_nmos w=1u l=0.45u
XMsource_start source_start source_diode vdda vdda sg13_hv_pmos w=8u l=4u
XMsource_switch source_start start error_out vss sg13_hv_nmos w=1u l=0.45u $ nmos like the sink's switch, so both open together

* output transconductor
XMcorrection correction hold correction_source correction_source sg13_hv_pmos w=16u l=8u $ own well, long against flicker
XRcorrection vdda correction_source vss rppd w=0.5u l=288u $ 150 kohm, low noise

* wire estimates
Cwire_correction correction vss 5f
.ends baseline_holder
