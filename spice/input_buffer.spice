.subckt input_buffer in vref integrator_out discriminator_out amplifier_out cg_gate drain_amplifier_out cascode_gate shifter_gate common ibias pmos_bias load_bias source_gate vdda vss

* input source
XRsource vdda source_top vss rppd w=4u l=23u $ 1.5 kohm, 0.3 V, lowers the source's gm
XMsource in source_gate source_top vdda sg13_hv_pmos w=240u l=4u ng=24 $ 200 uA, long against flicker

* common gate
XMcg mirror_gate cg_gate in in sg13_hv_pmos w=300u l=0.4u ng=30 $ gm 2.5 mS at 200 uA; own well kills the body effect

* mirror diode, drain held at the integrator copy's drain voltage
XMcascode mirror_gate cascode_gate diode_drain vss sg13_hv_nmos w=100u l=0.45u ng=10
XMdiode1 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u $ unit 8 um2, W/L 8
XMdiode2 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u
XMdiode3 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u
XMdiode4 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u
XMdiode5 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u
XMdiode6 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u
XMdiode7 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u
XMdiode8 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u
XMdiode9 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u
XMdiode10 diode_drain mirror_gate vss vss sg13_hv_nmos w=8u l=1u

* integrator copy
* Nine units, three strings of three in series, carry one unit's current with three times its
* length, so the copy's flicker noise falls threefold and its area cuts the 10:1 sigma. The units
* are shorter than a 15 um2 unit would be, which keeps the mirror gate's capacitance unchanged.
XMintegrator_copy1 integrator_out mirror_gate copy_upper1 vss sg13_hv_nmos w=7.6u l=1u $ 7.6 um sets the incremental ratio to 10:1
XMintegrator_copy2 copy_upper1 mirror_gate copy_lower1 vss sg13_hv_nmos w=7.6u l=1u
XMintegrator_copy3 copy_lower1 mirror_gate vss vss sg13_hv_nmos w=7.6u l=1u
XMintegrator_copy4 integrator_out mirror_gate copy_upper2 vss sg13_hv_nmos w=7.6u l=1u
XMintegrator_copy5 copy_upper2 mirror_gate copy_lower2 vss sg13_hv_nmos w=7.6u l=1u
XMintegrator_copy6 copy_lower2 mirror_gate vss vss sg13_hv_nmos w=7.6u l=1u
XMintegrator_copy7 integrator_out mirror_gate copy_upper3 vss sg13_hv_nmos w=7.6u l=1u
XMintegrator_copy8 copy_upper3 mirror_gate copy_lower3 vss sg13_hv_nmos w=7.6u l=1u
XMintegrator_copy9 copy_lower3 mirror_gate vss vss sg13_hv_nmos w=7.6u l=1u

* discriminator copy
XMcopy1 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u $ W/L 8 at 6.5 um2, for the mirror pole
XMcopy2 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u
XMcopy3 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u
XMcopy4 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u
XMcopy5 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u
XMcopy6 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u
XMcopy7 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u
XMcopy8 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u
XMcopy9 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u
XMcopy10 copy_drain mirror_gate vss vss sg13_hv_nmos w=7.2u l=0.9u
XMcopy_cascode discriminator_out copy_cascode_gate copy_drain vss sg13_hv_nmos w=10u l=0.45u ng=2 $ small drain for the comparison node

* copy cascode gate, about 0.45 V on the copy's drain
XMcopy_reference_source copy_cascode_gate pmos_bias vdda vdda sg13_hv_pmos w=3u l=1u
XMcopy_reference copy_cascode_gate copy_cascode_gate copy_foot vss sg13_hv_nmos w=0.5u l=0.45u
XRcopy_foot copy_foot vss vss rppd w=0.5u l=200u

* diode drain regulation
* Both drains are compared through pmos followers, so the 10:1 ratio holds at any current and follows the summing node.
XMsense_diode_source sense_diode pmos_bias vdda vdda sg13_hv_pmos w=12u l=4u $ long against flicker
XMsense_diode vss diode_drain sense_diode sense_diode sg13_hv_pmos w=16u l=4u $ same W/L as the summing side
XMsense_output_source sense_output pmos_bias vdda vdda sg13_hv_pmos w=12u l=4u
XMsense_output vss integrator_out sense_output sense_output sg13_hv_pmos w=8u l=2u $ 16 um2 against flicker, small for the summing node
XMregulation_tail regulation_tail ibias vss vss sg13_hv_nmos w=4u l=2u
XMregulation_diode drain_amplifier_out sense_diode regulation_tail vss sg13_hv_nmos w=10u l=1u
XMregulation_output regulation_mirror sense_output regulation_tail vss sg13_hv_nmos w=10u l=1u
XMregulation_load drain_amplifier_out regulation_mirror vdda vdda sg13_hv_pmos w=3u l=1u
XMregulation_mirror regulation_mirror regulation_mirror vdda vdda sg13_hv_pmos w=3u l=1u
XCregulation drain_amplifier_out vss cap_cmim w=18u l=18u $ 0.5 pF dominant pole

* regulation amplifier
XMtail tail ibias vss vss sg13_hv_nmos w=240u l=2u ng=30 $ 300 uA
XMin drain_in in tail vss sg13_hv_nmos w=150u l=0.45u ng=15 $ gm 2.6 mS
XMref drain_ref vref tail vss sg13_hv_nmos w=150u l=0.45u ng=15
XMin_cascode load_in cascode_bias drain_in vss sg13_hv_nmos w=20u l=0.45u ng=2 $ hides the pair's drain from the load
XMref_cascode load_ref cascode_bias drain_ref vss sg13_hv_nmos w=20u l=0.45u ng=2
XMload_in load_in load_bias load_in_top vdda sg13_hv_pmos w=96u l=1u ng=8 $ 160 uA, 10 uA above half the tail
XRload_in_top vdda load_in_top vss rppd w=6u l=22.3u $ 1 kohm, 0.17 V, lowers the load's noise; 2 kohm starves it at vref 2.2 V and 3.0 V
XMload_ref load_ref load_bias load_ref_top vdda sg13_hv_pmos w=96u l=1u ng=8
XRload_ref_top vdda load_ref_top vss rppd w=6u l=22.3u
XRload_in load_in common vss rppd w=1u l=42u $ 11 kohm sets the gain near 10
XRload_ref load_ref common vss rppd w=1u l=42u
XMfollower vdda load_in amplifier_out vss sg13_hv_nmos w=60u l=0.45u ng=6 $ drives the 0.3 pF common-gate gate
XMfollower_sink amplifier_out ibias vss vss sg13_hv_nmos w=120u l=2u ng=15 $ 150 uA

* common level of the amplifier
XMcommon_follower vss follower_gate common common sg13_hv_pmos w=20u l=0.45u ng=2
XMshifter vdda shifter_gate follower_gate vss sg13_hv_nmos w=4u l=1u $ keeps the servo output in its range
XMshifter_sink follower_gate ibias vss vss sg13_hv_nmos w=4u l=2u
XMcascode_bias_source cascode_bias pmos_bias vdda vdda sg13_hv_pmos w=6u l=1u
XRcascode_bias cascode_bias common vss rppd w=0.5u l=76u $ 0.4 V above the common node

.ends input_buffer
