.subckt pileup_detector input window out ibias vdda vss

* bias
XMreference pbias ibias vss vss sg13_hv_nmos w=2u l=2u $ 2.5 uA from the 10 uA diode
XMpdiode pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u $ long, matches the standing and margin sources

* slope sense
* The capacitor turns the integrator's slope into a current (about 4 uA at the peak of a 2 pC
* event in the high range) into a diode, whose gate the two copies below share.
XCsense input sense cap_cmim w=8.21u l=8.21u $ 0.1 pF, half of it gave too small a step for a second event
XMstanding sense pbias vdda vdda sg13_hv_pmos w=3.2u l=2u $ 2 uA, sets the node's time constant near 3 ns
XMdiode sense sense vss vss sg13_hv_nmos w=2u l=1u $ small gates, the node is already loaded by the capacitor

* fast and filtered copies
XMfast compare sense vss vss sg13_hv_nmos w=4u l=1u $ 2x, for the slew of the compare node
XMslow slow_drain sense vss vss sg13_hv_nmos w=2u l=1u
XMslow_diode slow_drain slow_drain vdda vdda sg13_hv_pmos w=4u l=1u
XRfilter slow_drain slow_gate vss rppd w=0.5u l=96u $ 50 kohm
XCfilter slow_gate vdda cap_cmim w=14.2u l=14.2u $ 0.3 pF, about 20 ns with the resistor
XMpull compare slow_gate vdda vdda sg13_hv_pmos w=6.8u l=1u $ 0.85 of the fast copy, the margin makes up the rest at idle
XMmargin compare pbias vdda vdda sg13_hv_pmos w=2u l=2u $ about 1 uA

* compare node clamp
* The clamp holds the node near 2 V during a large event, so that it rises back past the trip
* soon after the slope peaks and a second event can fire again.
XMclamp vdda vdda compare vss sg13_hv_nmos w=1u l=1u

* trip and window gate
* The idle node sits within a few hundred mV of vdda, so the trip is placed where the pmos
* turns on rather than at mid-supply. Gating with the window keeps the reset edges after the
* window from firing, and makes the first edge follow the capture that opens the window.
XMfire_p fire compare vdda vdda sg13_hv_pmos w=2u l=0.4u
XMfire_n fire ibias vss vss sg13_hv_nmos w=1.6u l=2u $ 2 uA load
XMgate_n1 gated_b fire gate_middle vss sg13_hv_nmos w=1u l=0.45u
XMgate_n2 gate_middle window vss vss sg13_hv_nmos w=1u l=0.45u
XMgate_p1 gated_b fire vdda vdda sg13_hv_pmos w=1u l=0.4u
XMgate_p2 gated_b window vdda vdda sg13_hv_pmos w=1u l=0.4u
XMout_n out gated_b vss vss sg13_hv_nmos w=1u l=0.45u
XMout_p out gated_b vdda vdda sg13_hv_pmos w=2u l=0.4u $ 2x for a level_down input

* wire estimates
Cwire_sense sense vss 3f
Cwire_compare compare vss 3f
Cwire_slow_gate slow_gate vss 2f
Cwire_fire fire vss 2f

.ends pileup_detector
