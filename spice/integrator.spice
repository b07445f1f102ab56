.subckt integrator summing out feedback vbl window hard_reset range ready ibias vdda vss

* bias
* The nmos mirrors are degenerated and large, so their flicker noise stays off the summing node.
XMbias ibias ibias bias_foot vss sg13_hv_nmos w=8u l=2u $ 10 uA reference diode
XRbias bias_foot vss vss rppd w=0.5u l=48u $ 25 kohm
XMpsink pbias ibias psink_foot vss sg13_hv_nmos w=8u l=2u $ 10 uA into the pmos diode
XRpsink psink_foot vss vss rppd w=0.5u l=48u
XMpdiode pbias pbias vdda vdda sg13_hv_pmos w=5u l=1u $ 2 uA/sq, sets the load density

* first stage
XMtail tail pbias vdda vdda sg13_hv_pmos w=20u l=1u ng=2 $ 40 uA tail
XMin_neg mirror summing tail tail sg13_hv_pmos w=24u l=0.5u ng=4 $ weak inversion keeps the drains below the input
XMin_pos first_out vbl tail tail sg13_hv_pmos w=24u l=0.5u ng=4
XMmirror mirror mirror vss vss sg13_hv_nmos w=16u l=1u ng=4 $ low vgs for pair headroom, long against flicker
XMmirror_out first_out mirror vss vss sg13_hv_nmos w=16u l=1u ng=4

* output stage
XMdriver out first_out vss vss sg13_hv_nmos w=88u l=0.5u ng=8 $ 11x the mirror, matches the load current at out = vbl
XMload out pbias vdda vdda sg13_hv_pmos w=100u l=1u ng=10 $ 200 uA
XCmiller out_miller first_out cap_cmim w=8.9u l=8.9u $ 0.12 pF
XRzero out out_miller vss rppd w=1u l=5u $ nulling resistor

* feedback capacitors
XCfeedback summing feedback cap_cmim w=8.21u l=8.21u $ 0.1 pF, sized to centre the gain between the capacitor corners
XCrange summing range_plate cap_cmim w=11.58u l=11.58u $ 0.2 pF, sized likewise
XMrange_n range_plate range feedback vss sg13_hv_nmos w=2u l=0.45u
XMrange_p range_plate range_b feedback vdda sg13_hv_pmos w=4u l=0.4u
XMrange_tie range_plate range_b summing vss sg13_hv_nmos w=1u l=0.45u $ unused plate held at summing

* hard reset
XMhard feedback hard_reset summing vss sg13_hv_nmos w=0.3u l=9u $ about 100 kohm, 10 and 30 ns: slow enough that the op-amp holds the summing node
XMhard_dummy summing hard_reset_b summing vss sg13_hv_nmos w=0.3u l=4.5u $ half size in antiphase takes back the channel charge
XMhard_inv_n hard_reset_b hard_reset vss vss sg13_hv_nmos w=0.5u l=0.45u
XMhard_inv_p hard_reset_b hard_reset vdda vdda sg13_hv_pmos w=1u l=0.4u

* soft reset
XMsoft feedback soft_gate summing vss sg13_hv_nmos w=0.3u l=8u $ about 1 Mohm at the replica bias
XMdummy summing dummy_gate summing vss sg13_hv_nmos w=0.2u l=8u $ antiphase, also takes up the clamp gate overlap
XMreplica soft_bias soft_bias vbl vss sg13_hv_nmos w=3u l=8u $ 10x the switch
XMreplica_source soft_bias pbias vdda vdda sg13_hv_pmos w=1u l=2u $ 1 uA, returned through vbl
XCsoft_bias soft_bias vss cap_cmim w=25.8u l=25.8u $ 1 pF, so the dummy gate barely dips the bias
XMsoft_pass soft_bias window_b soft_gate vss sg13_hv_nmos w=0.5u l=0.45u
XMsoft_off soft_gate window vss vss sg13_hv_nmos w=0.5u l=0.45u
XMdummy_pass soft_bias window dummy_gate vss sg13_hv_nmos w=0.5u l=0.45u
XMdummy_off dummy_gate window_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* idle clamp
* Diode-connected while the window is closed, so an event below threshold stops near 0.6 V
* and the soft reset drains it in well under a microsecond.
XMclamp feedback clamp_gate summing vss sg13_hv_nmos w=1u l=0.45u
XMclamp_pass_n feedback window_b clamp_gate vss sg13_hv_nmos w=0.5u l=0.45u
XMclamp_pass_p feedback window clamp_gate vdda sg13_hv_pmos w=1u l=0.4u
XMclamp_off clamp_gate window vss vss sg13_hv_nmos w=0.5u l=0.45u

* control inverters
XMwindow_n window_b window vss vss sg13_hv_nmos w=0.5u l=0.45u
XMwindow_p window_b window vdda vdda sg13_hv_pmos w=1u l=0.4u
XMrange_inv_n range_b range vss vss sg13_hv_nmos w=0.5u l=0.45u
XMrange_inv_p range_b range vdda vdda sg13_hv_pmos w=1u l=0.4u

* coarse cancel
XMcancel_sink cancel_diode ibias cancel_foot vss sg13_hv_nmos w=8u l=2u $ 10 uA reference leg
XRcancel_foot cancel_foot vss vss rppd w=0.5u l=48u
XMcancel_ref cancel_diode cancel_diode cancel_ref_source cancel_ref_source sg13_hv_pmos w=4u l=1u $ own well, no body effect
XRcancel_ref vdda cancel_ref_source vss rppd w=0.5u l=230u $ 120 kohm
XMcancel summing cancel_gate cancel_source cancel_source sg13_hv_pmos w=24u l=4u $ 15 uA, the holder adds 0 to 10 uA
XRcancel vdda cancel_source vss rppd w=0.5u l=154u $ 80 kohm

* cancel gate filter
* The gate reaches the reference through an nmos and a pmos of about 2 Gohm each, biased near
* threshold by replicas, and 20 pF, so the reference leg's noise is cut above 10 Hz. Either device
* turns on hard when the gate strays, which also lets the operating point converge. The gate
* settles within about 0.2 s of power-up.
XMfilter_source filter_gate pbias vdda vdda sg13_hv_pmos w=0.5u l=200u $ about 0.1 uA
XMfilter_bias filter_gate filter_gate cancel_diode vss sg13_hv_nmos w=0.5u l=3u
XMcancel_filter cancel_diode filter_gate cancel_gate vss sg13_hv_nmos w=0.3u l=400u
XMfilter_p_sink filter_gate_p ibias vss vss sg13_hv_nmos w=0.5u l=40u $ a few nA
XMfilter_p_bias filter_gate_p filter_gate_p cancel_diode cancel_diode sg13_hv_pmos w=0.5u l=3u
XMcancel_filter_p cancel_diode filter_gate_p cancel_gate cancel_diode sg13_hv_pmos w=0.3u l=400u
XCcancel vdda cancel_gate vdda vdda sg13_hv_pmos w=240u l=20u ng=12 $ 20 pF of thick oxide, the gate sits about 2 V below vdda

* start-up bypass of the cancel gate filter, closed until ready
* The control turns over in about half a microsecond, so a short reset of the logic leaves the
* integrator out of its start-up state.
XMstart_n start ready vss vss sg13_hv_nmos w=0.5u l=40u
XMstart_p start ready vdda vdda sg13_hv_pmos w=0.5u l=40u
XCstart start vss cap_cmim w=18u l=18u $ 0.5 pF
XMcancel_bypass cancel_diode start cancel_gate vss sg13_hv_nmos w=1u l=1u $ tens of kohm, settles 20 pF within a microsecond

* start-up soft reset, on until ready
* With its gate on the control at vdda it lowers the soft reset to about 70 kohm, so the holder's
* twenty-fold start-up loop crosses over near 100 kHz, below this reset's pole. Short and narrow,
* it carries little channel charge onto the summing node at the release.
XMsoft_start feedback start summing vss sg13_hv_nmos w=0.3u l=6u

* wire estimates
Cwire_summing summing vss 10f
Cwire_out out vss 15f
Cwire_first first_out vss 5f
.ends integrator
