.subckt buffer_bias vref common ibias pmos_bias load_bias source_gate servo_out ready vdda vss

* bias references
XMbias ibias ibias vss vss sg13_hv_nmos w=8u l=2u $ 10 uA unit for every nmos sink
XMpmos_reference pmos_bias ibias vss vss sg13_hv_nmos w=8u l=2u
XMpmos_diode pmos_bias pmos_bias vdda vdda sg13_hv_pmos w=6u l=1u $ 10 uA unit, 0.3 V overdrive
XCpmos_bias vdda pmos_bias vdda vdda sg13_hv_pmos w=60u l=20u ng=3 $ 5 pF of thick oxide, keeps the chain's noise off the pmos sources above about 2 MHz

* input source reference
XMsource_sink source_reference ibias vss vss sg13_hv_nmos w=8u l=2u
XRsource_reference vdda reference_top vss rppd w=0.5u l=58u $ 30 kohm, 20x the source's
XMsource_reference source_reference source_reference reference_top vdda sg13_hv_pmos w=12u l=4u $ 1:20

* source gate filter
* The gate reaches the reference through a pmos and an nmos of a few hundred Mohm, biased near
* threshold by replicas, and 30 pF, so the reference chain's noise is cut above 20 Hz.
* Either device turns on hard when the gate strays, which also lets the operating point converge.
* The gate settles within about 50 ms of power-up.
XMfilter_sink filter_gate ibias vss vss sg13_hv_nmos w=0.5u l=40u $ about 30 nA
XMfilter_bias filter_gate filter_gate source_reference source_reference sg13_hv_pmos w=0.5u l=3u
XMfilter source_reference filter_gate source_gate source_reference sg13_hv_pmos w=0.3u l=400u $ about 350 Mohm
XMfilter_n_source filter_gate_n pmos_bias vdda vdda sg13_hv_pmos w=0.5u l=40u $ about 20 nA
XMfilter_n_bias filter_gate_n filter_gate_n source_reference vss sg13_hv_nmos w=0.5u l=3u
XMfilter_n source_reference filter_gate_n source_gate vss sg13_hv_nmos w=0.3u l=400u $ about 550 Mohm
XCfilter vdda source_gate vdda vdda sg13_hv_pmos w=280u l=25u ng=14 $ 30 pF of thick oxide, the gate sits about 1.6 V below vdda

* start-up bypass of the source gate filter, until ready
* The reference charges the 30 pF directly, in about 15 us from power-up. The bypass joins two
* nodes at one level, so it leaks nothing into the filtered gate, and its control turns over in
* about a microsecond, so the release does not kick the gate.
XMstart_n start ready vss vss sg13_hv_nmos w=0.5u l=40u
XMstart_p start ready vdda vdda sg13_hv_pmos w=0.5u l=40u
XCstart start vss cap_cmim w=18u l=18u $ 0.5 pF
XMfilter_bypass source_reference start source_gate vss sg13_hv_nmos w=2u l=0.45u

* regulation amplifier load bias
* The loads are degenerated, so their reference is degenerated in proportion.
XMload_bias_sink load_bias ibias vss vss sg13_hv_nmos w=8u l=2u
XMload_bias load_bias load_bias load_bias_top vdda sg13_hv_pmos w=6u l=1u $ 1:16
XRload_bias vdda load_bias_top vss rppd w=0.5u l=31u $ 16 kohm
XCload_bias vdda load_bias vdda vdda sg13_hv_pmos w=60u l=20u ng=3 $ 5 pF of thick oxide

* replica of the idle levels
* The replica carries the amplifier output level through a follower and a common-gate copy, so the servo puts in at vref.
XMreplica_top_source replica_top pmos_bias vdda vdda sg13_hv_pmos w=3u l=1u
XRreplica replica_top common vss rppd w=1u l=84u $ 5 uA times 22 kohm copies the load drop
XMreplica_follower vdda replica_top replica_gate vss sg13_hv_nmos w=2u l=0.45u $ follower at 1:30
XMreplica_follower_sink replica_gate ibias vss vss sg13_hv_nmos w=4u l=2u
XMreplica_cg replica_drain replica_gate replica_source replica_source sg13_hv_pmos w=7.5u l=0.4u $ common gate at 1:40
XMreplica_source replica_source pmos_bias vdda vdda sg13_hv_pmos w=3u l=1u
XMreplica_diode replica_drain replica_drain vss vss sg13_hv_nmos w=2.7u l=1.35u

* servo amplifier
XMservo_tail servo_tail ibias vss vss sg13_hv_nmos w=8u l=2u
XMservo_ref servo_mirror vref servo_tail vss sg13_hv_nmos w=20u l=4u $ nmos pair keeps its tail with vref 2.2 V at 3.0 V
XMservo_in servo_out replica_source servo_tail vss sg13_hv_nmos w=20u l=4u
XMservo_diode servo_mirror servo_mirror vdda vdda sg13_hv_pmos w=8u l=4u
XMservo_load servo_out servo_mirror vdda vdda sg13_hv_pmos w=8u l=4u
XCservo servo_out vss cap_cmim w=30u l=30u $ 1.35 pF, crossover near 4 MHz

.ends buffer_bias
