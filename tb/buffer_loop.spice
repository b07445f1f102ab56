input buffer loop gains by Tian's probe
.include sources.spice

.param vdd=3.3 vddd=1.2

* supplies and bias, unused legs into block-like diodes
Vdda vdda 0 {vdd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator
XMintegrator_leg bias_integrator bias_integrator 0 0 sg13_hv_nmos w=8u l=2u
XMholder_leg bias_holder bias_holder 0 0 sg13_hv_nmos w=8u l=2u
XMdiscriminator_leg bias_discriminator bias_discriminator 0 0 sg13_hv_nmos w=8u l=2u
XMpeak_leg bias_peak bias_peak 0 0 sg13_hv_nmos w=8u l=2u

* detector at idle, outputs held at their operating levels
Xreferences vref vbl module_references reference=1.8
Xdetector in sipm_detector
Vsumming summing_source 0 0.3
Rsumming summing_source summing 10
Vcomparison comparison 0 1.55

* probes at the three break points, each a 0 V source in series and a 0 A current source
Vregulation_probe cg_gate amplifier_out dc 0 ac 0
Iregulation_probe 0 cg_gate dc 0 ac 0
Vservo_probe shifter_gate servo_out dc 0 ac 0
Iservo_probe 0 shifter_gate dc 0 ac 0
Vdrain_probe cascode_gate drain_amplifier_out dc 0 ac 0
Idrain_probe 0 cascode_gate dc 0 ac 0

Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo_out vdda vdda 0 buffer_bias
Xbuffer in vref summing comparison amplifier_out cg_gate drain_amplifier_out cascode_gate shifter_gate common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer

.control
* regulation loop: voltage then current injection
alter Vregulation_probe acmag=1
ac dec 40 1k 3g
let voltage_gain = -v(amplifier_out) / v(cg_gate)
alter Vregulation_probe acmag=0
alter Iregulation_probe acmag=1
ac dec 40 1k 3g
let forward = -i(vregulation_probe)
let current_gain = -forward / (1 + forward)
let loop = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
let loop_magnitude = mag(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac unity when loop_magnitude=1 fall=1
meas ac crossing_phase find loop_phase when loop_magnitude=1 fall=1
meas ac low_gain find loop_magnitude at=10k
let phase_margin_deg = 180 + crossing_phase
let unity_gain_mhz = unity / 1e6
let loop_gain_db = 20 * log10(low_gain)
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "loop_gain_db = $&loop_gain_db"

* replica servo loop
alter Iregulation_probe acmag=0
alter Vservo_probe acmag=1
ac dec 40 1 3g
let voltage_gain = -v(servo_out) / v(shifter_gate)
alter Vservo_probe acmag=0
alter Iservo_probe acmag=1
ac dec 40 1 3g
let forward = -i(vservo_probe)
let current_gain = -forward / (1 + forward)
let loop = (ac3.voltage_gain * current_gain - 1) / (ac3.voltage_gain + current_gain + 2)
let loop_magnitude = mag(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac servo_unity when loop_magnitude=1 fall=1
meas ac servo_phase find loop_phase when loop_magnitude=1 fall=1
let servo_phase_margin_deg = 180 + servo_phase
let servo_unity_gain_mhz = servo_unity / 1e6
echo "servo_phase_margin_deg = $&servo_phase_margin_deg"
echo "servo_unity_gain_mhz = $&servo_unity_gain_mhz"

* mirror drain regulation loop
alter Iservo_probe acmag=0
alter Vdrain_probe acmag=1
ac dec 40 1 3g
let voltage_gain = -v(drain_amplifier_out) / v(cascode_gate)
alter Vdrain_probe acmag=0
alter Idrain_probe acmag=1
ac dec 40 1 3g
let forward = -i(vdrain_probe)
let current_gain = -forward / (1 + forward)
let loop = (ac5.voltage_gain * current_gain - 1) / (ac5.voltage_gain + current_gain + 2)
let loop_magnitude = mag(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac drain_unity when loop_magnitude=1 fall=1
meas ac drain_phase find loop_phase when loop_magnitude=1 fall=1
let drain_phase_margin_deg = 180 + drain_phase
let drain_unity_gain_mhz = drain_unity / 1e6
echo "drain_phase_margin_deg = $&drain_phase_margin_deg"
echo "drain_unity_gain_mhz = $&drain_unity_gain_mhz"
.endc
.end
