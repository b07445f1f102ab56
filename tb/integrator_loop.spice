integrator loop stability

.include sources.spice

.param window_state=0 range_state=0

* supplies, bias and references
Vdda vdda 0 {vdd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator
Xreferences vref vbl module_references

* controls from the level shifters
Vwindow window_source 0 {window_state*vdd}
Rwindow window_source window 1k
Vrange range_source 0 {range_state*vdd}
Rrange range_source range 1k
Vhard_reset hard_reset_source 0 0
Rhard_reset hard_reset_source hard_reset 1k
Vfreeze freeze_source 0 0
Rfreeze freeze_source freeze 1k
* the peak detector stays in reset; its input, a resistive divider, loads the output alike in every state
Varm arm_source 0 0
Rarm arm_source arm 1k

* input buffer at idle, its 10:1 copy on the summing node and its 1:1 copy into the discriminator
Xdetector in sipm_detector
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref buffer_summing comparison regulation regulation amplifier_drain amplifier_drain servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer
Xthreshold ith threshold_sink current=10u
Xdiscriminator comparison ith discriminator_out freeze bias_discriminator vdda 0 null null clamp clamp clamp_sense discriminator
Cdiscriminator_load discriminator_out 0 20f
Cwire_summing summing 0 10f

* 10:1 copy current through a 0 V ammeter
Vsumming_ammeter summing buffer_summing 0

* The window state has no dc path of its own, and with the buffer's real copy its operating point
* failed or settled with the integrator railed. With the window open the bench holds the hold node
* at the level that the closed window's operating point gave, as the holder holds it through a
* window, and a 1 MH inductor joins the output to the summing node at dc only: it is open from
* 10 khz up, four decades below the crossover. Both are open while the window is closed, and the
* window opens on the closed window's solution, without a reset.
Ldc_path feedback dc_path 1e6
Rdc_link dc_path summing 1e12
Vhold_level hold_level 0 0
Rhold hold_level holder_loop 1e12
* With the window open, Newton's method needs more than ngspice's 100 iterations from the start;
* at ss_cold the gmin and source stepping that follow them failed and the fallback railed the output.
.options itl1=1000
.nodeset v(out)=0.3 v(feedback)=0.3 v(summing)=0.3
Xintegrator summing out feedback vbl window hard_reset range vdda bias_integrator vdda 0 integrator
Xholder out summing vbl freeze holder_loop holder_loop vdda bias_holder vdda 0 baseline_holder
Xpeak out vout vbl window arm bias_peak vdda 0 peak_loop peak_loop peak_feedback peak_feedback peak_detector
Cadc vout 0 2p

* tian probe at the output break
Vprobe feedback out dc 0 ac 0
Iprobe 0 feedback dc 0 ac 0

.control
set worst_0 = 1000
set worst_1 = 1000
foreach range 0 1
  alterparam range_state = $range
  alterparam window_state = 0
  reset
  foreach window 0 1
    if $window = 1
      alter vwindow dc = $supply_level
      alter rdc_link resistance = 1m
      alter vhold_level dc = $hold_level
      alter rhold resistance = 1
    end
    save v(out) v(feedback) i(vprobe) i(vsumming_ammeter) v(holder_loop) v(vdda)
    op
    if $window = 0
      let hold_now = v(holder_loop)
      set hold_level = "$&hold_now"
      let supply_now = v(vdda)
      set supply_level = "$&supply_now"
    end
    let out_level = v(out)
    let copy_ua = i(vsumming_ammeter)*1e6
    echo "range $range window $window: out at $&out_level V, copy $&copy_ua uA, hold at $hold_level V"
    set op_settled = 1
    if abs(out_level - 0.3) > 0.05
      set op_settled = 0
    end
    alter vprobe acmag=1
    alter iprobe acmag=0
    ac dec 40 1k 10g
    let voltage_ratio = -v(out)/v(feedback)
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 40 1k 10g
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
    if $op_settled = 0
      echo "fail: the operating point of range $range window $window has the integrator's output away from its baseline"
      let margin = -1
    end
    let crossover_mhz = crossover/1e6
    echo "range $range window $window: crossover $&crossover_mhz MHz, margin $&margin deg"
    if $range = 0
      if margin < $worst_0
        set worst_0 = "$&margin"
      end
    else
      if margin < $worst_1
        set worst_1 = "$&margin"
      end
    end
    destroy all
  end
end
echo "phase_margin_high_deg = $worst_0"
echo "phase_margin_low_deg = $worst_1"
.endc

.end
