.subckt sequencer_interface clk rst_n trig clear range disc_in rise_in disc valid busy pileup window_a int_reset_a peak_arm_a freeze_a range_a ready_a vdda vddd vss

* into the event domain at vddd/2
* the pins go straight into the bridges, because a clock receiver in the analog
* netlist would switch every 5 ns and take most of the run time
Ato_logic [clk rst_n disc_in rise_in trig clear range] [clk_d rst_n_d disc_d rise_d trig_d clear_d range_d] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* sequencer logic under icarus, bound to its compiled build by the deck
* inputs in port order: clk rst_n disc rise trig clear range_select
* outputs in port order: window int_reset peak_arm busy freeze start_up valid pileup range_q
Asequencer [clk_d rst_n_d disc_d rise_d trig_d clear_d range_d] [window_d int_reset_d peak_arm_d busy_d freeze_d start_up_d valid_d pileup_d range_q_d] sequencer_logic

* back to vddd levels, an unknown output before reset reading 0 V (the safe state)
Ato_analog [window_d int_reset_d peak_arm_d busy_d freeze_d start_up_d valid_d pileup_d range_q_d] [window_v int_reset_v peak_arm_v busy_v freeze_v start_up_v valid_v pileup_v range_v] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p

* drivers to the level shifters
Xdrive_window window_core window_v vddd vss sg13g2_buf_1
Xdrive_int_reset int_reset_core int_reset_v vddd vss sg13g2_buf_1
Xdrive_peak_arm peak_arm_core peak_arm_v vddd vss sg13g2_buf_1
Xdrive_freeze freeze_core freeze_v vddd vss sg13g2_buf_1
Xdrive_range range_q_core range_v vddd vss sg13g2_buf_1
* ready is inverted here, so that it is low while vddd is off and the analog side starts up
Xdrive_ready ready_core start_up_v vddd vss sg13g2_inv_1

* analog controls
Xup_window window_core window_a vddd vdda vss level_up
Xup_int_reset int_reset_core int_reset_a vddd vdda vss level_up
Xup_peak_arm peak_arm_core peak_arm_a vddd vdda vss level_up
Xup_freeze freeze_core freeze_a vddd vdda vss level_up
Xup_range range_q_core range_a vddd vdda vss level_up
Xup_ready ready_core ready_a vddd vdda vss level_up

* pin drivers
Xpin_disc disc disc_in vddd vss sg13g2_buf_8
Xpin_valid valid valid_v vddd vss sg13g2_buf_2
Xpin_busy busy busy_v vddd vss sg13g2_buf_2
Xpin_pileup pileup pileup_v vddd vss sg13g2_buf_2

* wire estimates
Cwire_window window_core vss 5f
Cwire_int_reset int_reset_core vss 5f
Cwire_peak_arm peak_arm_core vss 5f

.ends sequencer_interface
