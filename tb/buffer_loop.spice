input buffer loop gains by Tian's probe
.include sources.spice

.param vdd=3.3 vddd=1.2 reference=1.8

* supplies and bias
Vdda vdda 0 {vdd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator

* module side
Xreferences vref vbl module_references reference={reference}

* detector at idle
Xdetector in sipm_detector

* unused bias leg into a block-like diode
XMpeak_leg bias_peak bias_peak 0 0 sg13_hv_nmos w=8u l=2u

* probes at the three break points, each a 0 V source in series and a 0 A current source
Vregulation_probe cg_gate amplifier_out dc 0 ac 0
Iregulation_probe 0 cg_gate dc 0 ac 0
Vservo_probe shifter_gate servo_out dc 0 ac 0
Iservo_probe 0 shifter_gate dc 0 ac 0
Vdrain_probe cascode_gate drain_amplifier_out dc 0 ac 0
Idrain_probe 0 cascode_gate dc 0 ac 0

* input stage
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo_out vdda vdda 0 buffer_bias
Xbuffer in vref buffer_summing buffer_comparison amplifier_out cg_gate drain_amplifier_out cascode_gate shifter_gate common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer

* next stages in idle, through ammeters
Vsumming_ammeter summing buffer_summing 0
Xintegrator summing integrator_out integrator_out vbl idle idle idle vdda bias_integrator vdda 0 integrator
Xholder integrator_out summing vbl idle holder_error holder_error vdda bias_holder vdda 0 baseline_holder
Vcomparison_ammeter comparison buffer_comparison 0
Xdiscriminator comparison threshold discriminator_out idle bias_discriminator vdda 0 null null clamp clamp clamp_sense discriminator
Ithreshold threshold 0 4u
Vidle idle 0 0

.control
* results pass between runs as shell variables, since each analysis opens a new plot
set worst_margin = 1000
set worst_servo_margin = 1000
set worst_drain_margin = 1000
foreach reference 1.6 1.8 2.2
  set label = "1v8"
  if $reference < 1.7
    set label = "1v6"
  end
  if $reference > 2
    set label = "2v2"
  end
  alterparam reference=$reference
  reset

  * regulation loop: voltage then current injection
  alter Vregulation_probe acmag=1
  ac dec 40 1k 3g
  let voltage_gain = -v(amplifier_out) / v(cg_gate)
  set voltage_plot = $curplot
  alter Vregulation_probe acmag=0
  alter Iregulation_probe acmag=1
  ac dec 40 1k 3g
  let forward = -i(vregulation_probe)
  let current_gain = -forward / (1 + forward)
  let loop = ({$voltage_plot}.voltage_gain * current_gain - 1) / ({$voltage_plot}.voltage_gain + current_gain + 2)
  let loop_magnitude = mag(loop)
  let loop_phase = 180 * cph(loop) / pi
  let unity = 0
  let crossing_phase = 0
  meas ac unity when loop_magnitude=1 fall=1
  meas ac crossing_phase find loop_phase when loop_magnitude=1 fall=1
  meas ac low_gain find loop_magnitude at=10k
  let margin = 180 + crossing_phase
  let unity_mhz = unity / 1e6
  let gain_db = 20 * log10(low_gain)
  echo "phase_margin_{$label}_deg = $&margin"
  echo "unity_gain_{$label}_mhz = $&unity_mhz"
  echo "loop_gain_{$label}_db = $&gain_db"
  if margin < $worst_margin
    set worst_margin = "$&margin"
  end
  alter Iregulation_probe acmag=0

  * replica servo loop
  alter Vservo_probe acmag=1
  ac dec 40 1 3g
  let voltage_gain = -v(servo_out) / v(shifter_gate)
  set voltage_plot = $curplot
  alter Vservo_probe acmag=0
  alter Iservo_probe acmag=1
  ac dec 40 1 3g
  let forward = -i(vservo_probe)
  let current_gain = -forward / (1 + forward)
  let loop = ({$voltage_plot}.voltage_gain * current_gain - 1) / ({$voltage_plot}.voltage_gain + current_gain + 2)
  let loop_magnitude = mag(loop)
  let loop_phase = 180 * cph(loop) / pi
  let servo_unity = 0
  let servo_phase = 0
  meas ac servo_unity when loop_magnitude=1 fall=1
  meas ac servo_phase find loop_phase when loop_magnitude=1 fall=1
  let margin = 180 + servo_phase
  let unity_mhz = servo_unity / 1e6
  echo "servo_phase_margin_{$label}_deg = $&margin"
  echo "servo_unity_gain_{$label}_mhz = $&unity_mhz"
  if margin < $worst_servo_margin
    set worst_servo_margin = "$&margin"
  end
  alter Iservo_probe acmag=0

  * mirror drain regulation loop
  alter Vdrain_probe acmag=1
  ac dec 40 1 3g
  let voltage_gain = -v(drain_amplifier_out) / v(cascode_gate)
  set voltage_plot = $curplot
  alter Vdrain_probe acmag=0
  alter Idrain_probe acmag=1
  ac dec 40 1 3g
  let forward = -i(vdrain_probe)
  let current_gain = -forward / (1 + forward)
  let loop = ({$voltage_plot}.voltage_gain * current_gain - 1) / ({$voltage_plot}.voltage_gain + current_gain + 2)
  let loop_magnitude = mag(loop)
  let loop_phase = 180 * cph(loop) / pi
  let drain_unity = 0
  let drain_phase = 0
  meas ac drain_unity when loop_magnitude=1 fall=1
  meas ac drain_phase find loop_phase when loop_magnitude=1 fall=1
  let margin = 180 + drain_phase
  let unity_mhz = drain_unity / 1e6
  echo "drain_phase_margin_{$label}_deg = $&margin"
  echo "drain_unity_gain_{$label}_mhz = $&unity_mhz"
  if margin < $worst_drain_margin
    set worst_drain_margin = "$&margin"
  end
  alter Idrain_probe acmag=0
end

echo "phase_margin_deg = $worst_margin"
echo "servo_phase_margin_deg = $worst_servo_margin"
echo "drain_phase_margin_deg = $worst_drain_margin"
.endc
.end
