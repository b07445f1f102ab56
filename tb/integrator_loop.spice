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
Varm arm_source 0 0
Rarm arm_source arm 1k

* input buffer at idle, its 10:1 copy on the summing node and its 1:1 copy into the discriminator
Xdetector in sipm_detector
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref summing comparison regulation regulation amplifier_drain amplifier_drain servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer
Xthreshold ith threshold_sink current=10u
Xdiscriminator comparison ith discriminator_out freeze bias_discriminator vdda 0 null null clamp clamp discriminator
Cdiscriminator_load discriminator_out 0 20f
Cwire_summing summing 0 10f

* The window state has no dc path of its own. The holder stays closed (its loop crosses over below
* 120 khz) and 100 mohm across the feedback capacitor adds a pole below 20 khz, both far below crossover.
Rdc_path feedback summing 100meg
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
  foreach window 0 1
    alterparam range_state = $range
    alterparam window_state = $window
    reset
    save v(out) v(feedback) i(vprobe)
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
