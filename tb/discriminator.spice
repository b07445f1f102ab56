discriminator delay at the disc pin, idle and small-pulse checks
.include sources.spice

.param vdd=3.3 vddd=1.2
.param threshold=4u reference=1.8 cell_charge=0 event_charge=4p

* supplies and bias, unused legs into block-like diodes
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator
XMintegrator_leg bias_integrator bias_integrator 0 0 sg13_hv_nmos w=8u l=2u
XMholder_leg bias_holder bias_holder 0 0 sg13_hv_nmos w=8u l=2u
XMpeak_leg bias_peak bias_peak 0 0 sg13_hv_nmos w=8u l=2u

* module side
Xreferences vref vbl module_references reference={reference}
Xthreshold ith threshold_sink current={threshold}
* busy from the sequencer, 10 ns after the event
Vfreeze_source freeze_source 0 pwl(0 0 50n 0 50.3n {vdd})
Rfreeze freeze_source freeze 1k

* detector: one microcell or one event at 40 ns
Xdetector in sipm_detector
Xcell in sipm_pulse charge={cell_charge} start=40n
Xevent in sipm_pulse charge={event_charge} start=40n

* summing node held by the integrator
Vsumming_source summing_source 0 0.3
Rsumming summing_source summing 10

* probes at the clamp and idle-null break points
Vclamp_probe clamp_gate clamp_drive dc 0 ac 0
Iclamp_probe 0 clamp_gate dc 0 ac 0
Vnull_probe null_in null_out dc 0 ac 0
Inull_probe 0 null_in dc 0 ac 0

* chain under test, as the channel has it up to the disc pin
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref summing comparison regulation regulation cascode cascode servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer
Xdiscriminator comparison ith timing freeze bias_discriminator vdda 0 null_out null_in clamp_drive clamp_gate clamp_sense discriminator
Xlevel_down timing disc_core vdda vddd 0 level_down
Cwire_disc_core disc_core 0 5f
Xpin_disc disc disc_core vddd 0 sg13g2_buf_8
Cdisc disc 0 20f

.save v(timing) v(disc) v(comparison) v(vdda) v(vddd) v(clamp_drive) v(clamp_gate) i(vclamp_probe) v(null_out) v(null_in) i(vnull_probe)

.control
* results pass between runs as shell variables, since each run opens a new plot
set clamp_margin_min = 1000
set null_margin_min = 1000
set delay_4 = 0
set delay_40 = 0
set internal_4 = 0
set internal_40 = 0
set swing = 0
set idle_edges = 0

* names carry vref in tenths of a volt
foreach tag 16 18 22
  let ref = $tag / 10
  alterparam reference = $&ref

  * clamp loop by Tian's probe, at both ends of the threshold range
  foreach ith 4u 40u
    alterparam threshold = $ith
    reset
    alter Iclamp_probe acmag=0
    alter Vclamp_probe acmag=1
    ac dec 40 1k 20g
    set voltage_plot = $curplot
    let voltage_gain = -v(clamp_drive) / v(clamp_gate)
    alter Vclamp_probe acmag=0
    alter Iclamp_probe acmag=1
    ac dec 40 1k 20g
    let forward = -i(vclamp_probe)
    let current_gain = -forward / (1 + forward)
    let loop = ({$voltage_plot}.voltage_gain * current_gain - 1) / ({$voltage_plot}.voltage_gain + current_gain + 2)
    let loop_magnitude = mag(loop)
    let loop_phase = 180 * cph(loop) / pi
    meas ac clamp_phase find loop_phase when loop_magnitude=1 fall=1
    let margin = 180 + clamp_phase
    echo "clamp_phase_margin_{$ith}a_vref{$tag}_deg = $&margin"
    if margin < $clamp_margin_min
      set clamp_margin_min = "$&margin"
    end
    alter Iclamp_probe acmag=0
  end

  * idle-null loop at 4 uA
  alterparam threshold = 4u
  reset
  alter Vnull_probe acmag=1
  ac dec 40 1 1g
  set voltage_plot = $curplot
  let voltage_gain = -v(null_out) / v(null_in)
  alter Vnull_probe acmag=0
  alter Inull_probe acmag=1
  ac dec 40 1 1g
  let forward = -i(vnull_probe)
  let current_gain = -forward / (1 + forward)
  let loop = ({$voltage_plot}.voltage_gain * current_gain - 1) / ({$voltage_plot}.voltage_gain + current_gain + 2)
  let loop_magnitude = mag(loop)
  let loop_phase = 180 * cph(loop) / pi
  meas ac null_phase find loop_phase when loop_magnitude=1 fall=1
  let margin = 180 + null_phase
  echo "null_phase_margin_vref{$tag}_deg = $&margin"
  if margin < $null_margin_min
    set null_margin_min = "$&margin"
  end
  alter Inull_probe acmag=0

  * 4 pC event at 4 and 40 uA, after a short idle stretch; steps of at most 50 ps, against
  * 20 ps before, moved the delays at tt and ss_hot by 4 ps at most and took the run at tt
  * from 222 to 115 s
  foreach ith 4u 40u
    alterparam threshold = $ith
    reset
    tran 20p 52n 0 50p
    meas tran supply find v(vdda) at=1n
    meas tran core_supply find v(vddd) at=1n
    let half = supply / 2
    let core_half = core_supply / 2
    meas tran idle_peak max v(timing) from=5n to=40n
    meas tran event_peak max v(disc) from=40n to=52n
    if idle_peak > half
      let edges = $idle_edges + 1
      set idle_edges = "$&edges"
    end
    let delay = 1000
    let internal = 1000
    if event_peak > core_half
      meas tran internal_edge when v(timing)=half rise=1 from=40n
      meas tran disc_edge when v(disc)=core_half rise=1 from=40n
      meas tran idle_node find v(comparison) at=39.9n
      meas tran edge_node find v(comparison) at=internal_edge
      let delay = (disc_edge - 40n) * 1e9
      let internal = (internal_edge - 40n) * 1e9
      let node_swing = (idle_node - edge_node) * 1000
      if node_swing > $swing
        set swing = "$&node_swing"
      end
    end
    echo "delay_{$ith}a_vref{$tag}_ns = $&delay"
    echo "internal_delay_{$ith}a_vref{$tag}_ns = $&internal"
    if $ith < 10u
      if delay > $delay_4
        set delay_4 = "$&delay"
        set internal_4 = "$&internal"
      end
    else
      if delay > $delay_40
        set delay_40 = "$&delay"
        set internal_40 = "$&internal"
      end
    end
  end
end

* one 60 fC microcell at 4 uA, at the ends of the vref range
set cell_fires = 0
alterparam threshold = 4u
alterparam event_charge = 0
alterparam cell_charge = 60f
foreach ref 1.6 2.2
  alterparam reference = $ref
  reset
  tran 20p 80n 0 50p
  meas tran supply find v(vdda) at=1n
  let half = supply / 2
  meas tran cell_peak max v(timing) from=5n to=80n
  if cell_peak > half
    let fires = $cell_fires + 1
    set cell_fires = "$&fires"
  end
end

* 1 pC event at 20 uA, at the ends of the vref range
set fires_20 = 1
alterparam threshold = 20u
alterparam cell_charge = 0
alterparam event_charge = 1p
foreach ref 1.6 2.2
  alterparam reference = $ref
  reset
  tran 20p 60n 0 50p
  meas tran supply find v(vdda) at=1n
  let half = supply / 2
  meas tran idle_peak max v(timing) from=5n to=40n
  meas tran event_peak max v(timing) from=40n to=60n
  if idle_peak > half
    let edges = $idle_edges + 1
    set idle_edges = "$&edges"
  end
  if event_peak < half
    set fires_20 = 0
  end
end

echo "delay_4ua_ns = $delay_4"
echo "delay_40ua_ns = $delay_40"
echo "internal_delay_4ua_ns = $internal_4"
echo "internal_delay_40ua_ns = $internal_40"
echo "node_swing_mv = $swing"
echo "idle_edges = $idle_edges"
echo "cell_fires = $cell_fires"
echo "fires_1pc_20ua = $fires_20"
echo "clamp_phase_margin_deg = $clamp_margin_min"
echo "null_phase_margin_deg = $null_margin_min"
.endc
.end
