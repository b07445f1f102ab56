* channel top netlist, included by the benches

.include sequencer_interface.spice

.subckt channel in vref vbl ith range clk rst_n trig clear disc valid busy pileup vout vdda vddd vss

* bias
Xbias vdda vss bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator

* input stage
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo ready_a vdda vss buffer_bias
Xbuffer in vref summing comparison regulation regulation amplifier_drain amplifier_drain servo common bias_buffer pmos_bias load_bias source_gate vdda vss input_buffer

* charge path
Xintegrator summing integrator_out integrator_out vbl window_a int_reset_a range_a ready_a bias_integrator vdda vss integrator
Xholder integrator_out summing vbl freeze_a holder_error holder_error ready_a bias_holder vdda vss baseline_holder
Xpeak integrator_out vout vbl window_a peak_arm_a bias_peak vdda vss peak_loop peak_loop peak_feedback peak_feedback peak_detector

* timing path
Xdiscriminator comparison ith discriminator_out freeze_a bias_discriminator vdda vss null null clamp clamp clamp_sense discriminator
Xlevel_down discriminator_out disc_core vdda vddd vss level_down

* sequencer and level shifters
Xsequencer clk rst_n trig clear range disc_core rise_core disc valid busy pileup window_a int_reset_a peak_arm_a freeze_a range_a ready_a vdda vddd vss sequencer_interface

* pile-up detector
Xpileup integrator_out window_a rise_detected bias_discriminator vdda vss pileup_detector
Xlevel_down_rise rise_detected rise_core vdda vddd vss level_down

* wire estimates
Cwire_summing summing vss 10f
Cwire_integrator_out integrator_out vss 20f
Cwire_disc_core disc_core vss 5f
Cwire_window window_a vss 10f
Cwire_freeze freeze_a vss 10f
Cwire_rise_detected rise_detected vss 5f
Cwire_rise_core rise_core vss 5f

.ends channel
