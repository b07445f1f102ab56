baseline holder loop stability

.include sources.spice

.param range_state=0 ready_state=1

* supplies, bias and references
Vdda vdda 0 {vdd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator
Xreferences vref vbl module_references

* idle controls: integrator in soft reset, holder closed, peak detector in reset
Vwindow window_source 0 0
Rwindow window_source window 1k
Vrange range_source 0 {range_state*vdd}
Rrange range_source range 1k
Vhard_reset hard_reset_source 0 {(1-ready_state)*vdd}
Rhard_reset hard_reset_source hard_reset 1k
Vfreeze freeze_source 0 0
Rfreeze freeze_source freeze 1k
Varm arm_source 0 0
Rarm arm_source arm 1k
* ready low is the start-up state, with the holder's start mirrors, the filter bypasses and the
* integrator's hard reset on
Vready ready_source 0 {ready_state*vdd}
Rready ready_source ready 1k

* input buffer at idle, its 10:1 copy on the summing node and its 1:1 copy into the discriminator
Xdetector in sipm_detector
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo ready vdda 0 buffer_bias
Xbuffer in vref summing comparison regulation regulation amplifier_drain amplifier_drain servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer
Xthreshold ith threshold_sink current=10u
Xdiscriminator comparison ith discriminator_out freeze bias_discriminator vdda 0 null null clamp clamp clamp_sense discriminator
Cdiscriminator_load discriminator_out 0 20f
Cwire_summing summing 0 10f

.nodeset v(out)=0.3 v(summing)=0.3
Xintegrator summing out out vbl window hard_reset range ready bias_integrator vdda 0 integrator
Xholder out summing vbl freeze error_out hold ready bias_holder vdda 0 baseline_holder
Xpeak out vout vbl window arm bias_peak vdda 0 peak_loop peak_loop peak_feedback peak_feedback peak_detector
Cadc vout 0 2p

* tian probe between the error transconductor and the hold node
Vprobe hold error_out dc 0 ac 0
Iprobe 0 hold dc 0 ac 0

.control
foreach ready 1 0
set worst_margin = 1000
set lowest_crossover = 1e12
foreach range 0 1
  alterparam ready_state = $ready
  alterparam range_state = $range
  reset
  save v(hold) v(error_out) i(vprobe)
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 10 100meg
  let voltage_ratio = -v(error_out)/v(hold)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 100meg
  let current_ratio = i(vprobe)/(1 - i(vprobe))
  let loop_gain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let crossover = -1
  meas ac crossover when loop_db=0 fall=last
  let margin = -1
  if crossover > 0
    meas ac crossing_phase find loop_phase at=crossover
    let margin = 180 + crossing_phase
    let margin = margin - 360*floor((margin + 180)/360)
  end
  let crossover_khz = crossover/1e3
  echo "ready $ready, range $range: crossover $&crossover_khz kHz, margin $&margin deg"
  if margin < $worst_margin
    set worst_margin = "$&margin"
  end
  if crossover_khz < $lowest_crossover
    set lowest_crossover = "$&crossover_khz"
  end
  destroy all
end
if $ready = 1
  echo "phase_margin_deg = $worst_margin"
  echo "crossover_khz = $lowest_crossover"
else
  echo "start_phase_margin_deg = $worst_margin"
  echo "start_crossover_khz = $lowest_crossover"
end
end
.endc

.end
