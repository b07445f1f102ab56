peak detector tracking loop and output buffer stability

.include sources.spice

.param level=1.4

* supplies, bias and references
Vdda vdda 0 {vdd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator
Rbuffer_leg bias_buffer 0 50k
Rintegrator_leg bias_integrator 0 50k
Rholder_leg bias_holder 0 50k
Rdiscriminator_leg bias_discriminator 0 50k
Xreferences vref vbl module_references

* input through the integrator's output resistance
Vinput input_source 0 {level}
Rinput input_source input 1k

* tracking: armed, track high
Vtrack track_source 0 {vdd}
Rtrack track_source track 1k
Varm arm_source 0 {vdd}
Rarm arm_source arm 1k

Xpeak input vout vbl track arm bias_peak vdda 0 loop_out loop_in feedback_out feedback_in peak_detector
Cadc vout 0 2p

* tian probes: transconductor to rectifier, and the buffer's divider to its input pair
Vprobe loop_in loop_out dc 0 ac 0
Iprobe 0 loop_in dc 0 ac 0
Vbuffer_probe feedback_in feedback_out dc 0 ac 0
Ibuffer_probe 0 feedback_in dc 0 ac 0

.control
set tracking_worst = 1000
set buffer_worst = 1000

* baseline, mid-scale and top of the output range
foreach level 0.3 1.4 2.5
  alterparam level = $level
  reset

  * tracking loop
  alter vprobe acmag=1
  alter iprobe acmag=0
  alter vbuffer_probe acmag=0
  alter ibuffer_probe acmag=0
  ac dec 40 1k 10g
  let voltage_ratio = -v(loop_out)/v(loop_in)
  set voltage_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1k 10g
  let current_ratio = i(vprobe)/(1 - i(vprobe))
  let loop_gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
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
  let crossover_mhz = crossover/1e6
  echo "tracking at $level V: crossover $&crossover_mhz MHz, margin $&margin deg"
  if margin < $tracking_worst
    set tracking_worst = "$&margin"
  end

  * output buffer loop
  alter iprobe acmag=0
  alter vbuffer_probe acmag=1
  ac dec 40 1k 10g
  let voltage_ratio = -v(feedback_out)/v(feedback_in)
  set voltage_plot = $curplot
  alter vbuffer_probe acmag=0
  alter ibuffer_probe acmag=1
  ac dec 40 1k 10g
  let current_ratio = i(vbuffer_probe)/(1 - i(vbuffer_probe))
  let loop_gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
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
  let crossover_mhz = crossover/1e6
  echo "buffer at $level V: crossover $&crossover_mhz MHz, margin $&margin deg"
  if margin < $buffer_worst
    set buffer_worst = "$&margin"
  end
  alter ibuffer_probe acmag=0
  destroy all
end

echo "phase_margin_deg = $tracking_worst"
echo "buffer_phase_margin_deg = $buffer_worst"
.endc

.end
