.subckt peak_detector input out vbl track arm ibias vdda vss loop_out loop_in feedback_out feedback_in

* bias
XMbias ibias ibias vss vss sg13_hv_nmos w=4u l=1u $ 10 uA reference diode
XMpsink pbias ibias vss vss sg13_hv_nmos w=4u l=1u
XMpdiode pbias pbias vdda vdda sg13_hv_pmos w=5u l=1u
XMstanding_source standing_bias pbias vdda vdda sg13_hv_pmos w=2u l=1u $ 4 uA
XMstanding_diode standing_bias standing_bias vss vss sg13_hv_nmos w=40u l=4u ng=4 $ weak inversion, the leak stays saturated down to 0.1 V

* input divider
* The input and the output are both halved, so pmos pairs cover 0.25 to 2.6 V at 3.0 V.
XRinput_top input input_div vss rppd w=0.5u l=115u $ 60 kohm
XRinput_bottom input_div vss vss rppd w=0.5u l=115u

* tracking transconductor
XMtail tail pbias vdda vdda sg13_hv_pmos w=20u l=1u ng=2 $ 40 uA
XMin_pos diode_pos pos_gate tail tail sg13_hv_pmos w=20u l=0.5u ng=2
XMin_neg diode_neg held tail tail sg13_hv_pmos w=20u l=0.5u ng=2
XMdiode_pos diode_pos diode_pos vss vss sg13_hv_nmos w=40u l=1u ng=4 $ weak inversion, pair headroom at 0.12 V
XMdiode_neg diode_neg diode_neg vss vss sg13_hv_nmos w=40u l=1u ng=4
XMturn_sink turn diode_pos vss vss sg13_hv_nmos w=40u l=1u ng=4
XMturn turn turn vdda vdda sg13_hv_pmos w=12u l=1u ng=2 $ vsg near the rectifier diode, so both mirrors see equal drains
XMsource_out loop_out turn vdda vdda sg13_hv_pmos w=12u l=1u ng=2
XMsink_out loop_out diode_neg vss vss sg13_hv_nmos w=40u l=1u ng=4

* positive input select
* In hold the positive input is moved to the buffer's divided output, so the falling input
* cannot pull the tail down and couple through the pair into the held node.
XMinput_switch input_div track_hold pos_gate vss sg13_hv_nmos w=1u l=0.45u
XMfollow_switch feedback_out track_hold_b pos_gate vss sg13_hv_nmos w=1u l=0.45u

* pmos-mirror rectifier with a standing bias
XMrectifier_diode loop_in loop_in vdda vdda sg13_hv_pmos w=4u l=2u
XMstanding loop_in standing_bias vss vss sg13_hv_nmos w=40u l=4u ng=4 $ 4 uA keeps the mirror on and its pole fast
XMrectifier charge loop_in vdda vdda sg13_hv_pmos w=4u l=2u
XMleak_switch charge track_hold leak vss sg13_hv_nmos w=0.5u l=0.45u $ open in hold, so charge floats near held
XMleak leak standing_bias vss vss sg13_hv_nmos w=40u l=4u ng=4 $ matched, sets the downward slew
XMrectifier_off loop_in arm vdda vdda sg13_hv_pmos w=2u l=0.4u $ rectifier off during reset

* hold and reset
XMhold charge track_hold held vss sg13_hv_nmos w=0.5u l=0.45u
XChold held vss cap_cmim w=36.5u l=36.5u $ 2 pF
XMreset_held held arm_b input_div vss sg13_hv_nmos w=1u l=0.45u $ resets to the integrator baseline, vbl in idle
XMreset_charge charge arm_b input_div vss sg13_hv_nmos w=1u l=0.45u $ no kick when tracking starts

* control gates
XMnand_a track_hold_b track vdda vdda sg13_hv_pmos w=1u l=0.4u
XMnand_b track_hold_b arm vdda vdda sg13_hv_pmos w=1u l=0.4u
XMnand_c track_hold_b track nand_mid vss sg13_hv_nmos w=1u l=0.45u
XMnand_d nand_mid arm vss vss sg13_hv_nmos w=1u l=0.45u
XMth_n track_hold track_hold_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMth_p track_hold track_hold_b vdda vdda sg13_hv_pmos w=1u l=0.4u
XMarm_n arm_b arm vss vss sg13_hv_nmos w=0.5u l=0.45u
XMarm_p arm_b arm vdda vdda sg13_hv_pmos w=1u l=0.4u

* output buffer, gain 2
XMbuf_tail buf_tail pbias vdda vdda sg13_hv_pmos w=10u l=1u $ 20 uA
XMbuf_pos buf_first held buf_tail buf_tail sg13_hv_pmos w=20u l=0.5u ng=2
XMbuf_neg buf_diode feedback_in buf_tail buf_tail sg13_hv_pmos w=20u l=0.5u ng=2
XMbuf_diode buf_diode buf_diode vss vss sg13_hv_nmos w=20u l=1u ng=2 $ weak inversion, pair headroom at 0.15 V
XMbuf_mirror buf_first buf_diode vss vss sg13_hv_nmos w=20u l=1u ng=2
XMbuf_driver out buf_first vss vss sg13_hv_nmos w=160u l=1u ng=16 $ 8x the mirror
XMbuf_load out pbias vdda vdda sg13_hv_pmos w=40u l=1u ng=4 $ 80 uA
XCbuf_miller buf_miller buf_first cap_cmim w=23u l=23u $ 0.8 pF
XRbuf_zero out buf_miller vss rppd w=1u l=8u
XRfeedback_top out feedback_out vss rppd w=0.5u l=115u $ matches the input divider
XRfeedback_bottom feedback_out vss vss rppd w=0.5u l=115u

* wire estimates
Cwire_held held vss 5f
Cwire_out out vss 10f
Cwire_loop loop_in vss 5f
.ends peak_detector
