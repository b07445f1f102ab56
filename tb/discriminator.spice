discriminator delay, idle and small-pulse checks
.include sources.spice

.param vdd=3.3 vddd=1.2
.param threshold=4u cell_charge=60f event_charge=4p

* supplies and bias, unused legs into block-like diodes
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator
XMintegrator_leg bias_integrator bias_integrator 0 0 sg13_hv_nmos w=8u l=2u
XMholder_leg bias_holder bias_holder 0 0 sg13_hv_nmos w=8u l=2u
XMpeak_leg bias_peak bias_peak 0 0 sg13_hv_nmos w=8u l=2u

* module side
Xreferences vref vbl module_references reference=1.8
Xthreshold ith threshold_sink current={threshold}
* busy from the sequencer, 10 ns after the event
Vfreeze_source freeze_source 0 pwl(0 0 410n 0 410.3n {vdd})
Rfreeze freeze_source freeze 1k

* detector: one microcell at 150 ns, the event at 400 ns
Xdetector in sipm_detector
Xcell in sipm_pulse charge={cell_charge} start=150n
Xevent in sipm_pulse charge={event_charge} start=400n

* summing node held by the integrator
Vsumming_source summing_source 0 0.3
Rsumming summing_source summing 10

* probes at the clamp and idle-null break points
Vclamp_probe clamp_gate clamp_drive dc 0 ac 0
Iclamp_probe 0 clamp_gate dc 0 ac 0
Vnull_probe null_in null_out dc 0 ac 0
Inull_probe 0 null_in dc 0 ac 0

* chain under test, loaded by a standard cell and the disc wire
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref summing comparison regulation regulation cascode cascode servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer
Xdiscriminator comparison ith timing freeze bias_discriminator vdda 0 null_out null_in clamp_drive clamp_gate discriminator
Xlevel_down timing disc vdda vddd 0 level_down
Xload disc_load disc vddd 0 sg13g2_buf_1
Cdisc disc 0 20f

.tran 20p 470n
.save v(timing) v(disc) v(comparison) v(vdda) v(vddd) v(clamp_drive) v(clamp_gate) i(vclamp_probe) v(null_out) v(null_in) i(vnull_probe)

.control
* results pass between runs as shell variables, since each run opens a new plot

* clamp loop at the 4 uA idle point, by Tian's probe
alter Vclamp_probe acmag=1
ac dec 40 1k 20g
let voltage_gain = -v(clamp_drive) / v(clamp_gate)
alter Vclamp_probe acmag=0
alter Iclamp_probe acmag=1
ac dec 40 1k 20g
let forward = -i(vclamp_probe)
let current_gain = -forward / (1 + forward)
let loop = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
let loop_magnitude = mag(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac clamp_phase find loop_phase when loop_magnitude=1 fall=1
let clamp_margin = 180 + clamp_phase
set clamp_phase_margin = "$&clamp_margin"

* idle-null loop
alter Iclamp_probe acmag=0
alter Vnull_probe acmag=1
ac dec 40 1 1g
let voltage_gain = -v(null_out) / v(null_in)
alter Vnull_probe acmag=0
alter Inull_probe acmag=1
ac dec 40 1 1g
let forward = -i(vnull_probe)
let current_gain = -forward / (1 + forward)
let loop = (ac3.voltage_gain * current_gain - 1) / (ac3.voltage_gain + current_gain + 2)
let loop_magnitude = mag(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac null_phase find loop_phase when loop_magnitude=1 fall=1
let null_margin = 180 + null_phase
set null_phase_margin = "$&null_margin"
alter Inull_probe acmag=0

* 4 uA threshold: idle stretch, one microcell, then the 4 pC event
run
meas tran supply find v(vdda) at=1n
meas tran core_supply find v(vddd) at=1n
let half = supply / 2
let core_half = core_supply / 2
meas tran idle_peak max v(timing) from=10n to=150n
meas tran cell_peak max v(timing) from=150n to=400n
meas tran event_peak max v(timing) from=400n to=470n
set idle_4 = 0
set cell = 0
set delay_4 = 1000
set disc_delay_4 = 1000
set swing_4 = 0
if idle_peak > half
  set idle_4 = 1
end
if cell_peak > half
  set cell = 1
end
if event_peak > half
  meas tran edge when v(timing)=half rise=1 from=400n
  meas tran disc_edge when v(disc)=core_half rise=1 from=400n
  meas tran idle_node find v(comparison) at=399n
  meas tran edge_node find v(comparison) at=edge
  let delay = (edge - 400n) * 1e9
  let disc_delay = (disc_edge - 400n) * 1e9
  let swing = (idle_node - edge_node) * 1000
  set delay_4 = "$&delay"
  set disc_delay_4 = "$&disc_delay"
  set swing_4 = "$&swing"
end

* 40 uA threshold, 4 pC event
alterparam threshold=40u
alterparam cell_charge=0
reset
run
meas tran supply find v(vdda) at=1n
meas tran core_supply find v(vddd) at=1n
let half = supply / 2
let core_half = core_supply / 2
meas tran idle_peak max v(timing) from=10n to=400n
meas tran event_peak max v(timing) from=400n to=470n
set idle_40 = 0
set delay_40 = 1000
set disc_delay_40 = 1000
set swing_40 = 0
if idle_peak > half
  set idle_40 = 1
end
if event_peak > half
  meas tran edge when v(timing)=half rise=1 from=400n
  meas tran disc_edge when v(disc)=core_half rise=1 from=400n
  meas tran idle_node find v(comparison) at=399n
  meas tran edge_node find v(comparison) at=edge
  let delay = (edge - 400n) * 1e9
  let disc_delay = (disc_edge - 400n) * 1e9
  let swing = (idle_node - edge_node) * 1000
  set delay_40 = "$&delay"
  set disc_delay_40 = "$&disc_delay"
  set swing_40 = "$&swing"
end

* 20 uA threshold, 1 pC event
alterparam threshold=20u
alterparam event_charge=1p
reset
run
meas tran supply find v(vdda) at=1n
let half = supply / 2
meas tran idle_peak max v(timing) from=10n to=400n
meas tran event_peak max v(timing) from=400n to=470n
set idle_20 = 0
set fires = 0
if idle_peak > half
  set idle_20 = 1
end
if event_peak > half
  set fires = 1
end

let idle_edges = $idle_4 + $idle_40 + $idle_20
let node_swing_mv = max($swing_4, $swing_40)
echo "delay_4ua_ns = $delay_4"
echo "delay_40ua_ns = $delay_40"
echo "disc_delay_4ua_ns = $disc_delay_4"
echo "disc_delay_40ua_ns = $disc_delay_40"
echo "node_swing_mv = $&node_swing_mv"
echo "idle_edges = $&idle_edges"
echo "cell_fires = $cell"
echo "fires_1pc_20ua = $fires"
echo "clamp_phase_margin_deg = $clamp_phase_margin"
echo "null_phase_margin_deg = $null_phase_margin"
.endc
.end
