discriminator effective threshold against the ith setting
.include sources.spice

.param vdd=3.3 vddd=1.2
.param threshold=4u reference=1.8
* charge of a bench pulse per ampere of its peak, which falls 3.78 ns after its start
.param peak_time={40n/39*ln(40)}
.param charge_per_peak={39n/(exp(-peak_time/40n)-exp(-peak_time/1n))}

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
* The idle null is frozen before the first pulse, so the pulses below the threshold leave it
* where it settled.
Vfreeze_source freeze_source 0 pwl(0 0 10n 0 10.3n {vdd})
Rfreeze freeze_source freeze 1k

* Corners every 0.5 ns over the first 12 ns of a pulse hold the time step there. With the free
* step the clamp drive peaked about 15 mV higher on a 0.8 pulse, which flipped a close outcome.
.subckt step_guide start=100n
Vguide guide 0 pwl(0 0 {start+0n} 0 {start+0.5n} 1 {start+1n} 0 {start+1.5n} 1 {start+2n} 0 {start+2.5n} 1 {start+3n} 0 {start+3.5n} 1 {start+4n} 0 {start+4.5n} 1 {start+5n} 0 {start+5.5n} 1 {start+6n} 0 {start+6.5n} 1 {start+7n} 0 {start+7.5n} 1 {start+8n} 0 {start+8.5n} 1 {start+9n} 0 {start+9.5n} 1 {start+10n} 0 {start+10.5n} 1 {start+11n} 0 {start+11.5n} 1 {start+12n} 0)
Rguide guide 0 1meg
.ends step_guide

* detector and three pulses 250 ns apart, their peaks in fractions of the setting
.param first_step=0.8 second_step=1 third_step=1.2
Xdetector in sipm_detector
Xpulse_first in sipm_pulse charge={first_step*threshold*charge_per_peak} start=50n
Xpulse_second in sipm_pulse charge={second_step*threshold*charge_per_peak} start=300n
Xpulse_third in sipm_pulse charge={third_step*threshold*charge_per_peak} start=550n
Xguide_first step_guide start=50n
Xguide_second step_guide start=300n
Xguide_third step_guide start=550n

* summing node held by the integrator
Vsumming_source summing_source 0 0.3
Rsumming summing_source summing 10

* chain under test, as the channel has it up to the disc pin
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref summing comparison regulation regulation cascode cascode servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer
Xdiscriminator comparison ith timing freeze bias_discriminator vdda 0 null null clamp clamp clamp_sense discriminator
Xlevel_down timing disc_core vdda vddd 0 level_down
Cwire_disc_core disc_core 0 5f
Xpin_disc disc disc_core vddd 0 sg13g2_buf_8
Cdisc disc 0 20f

.save v(disc) v(vddd)

.control
* The printed ratio is the smallest step of 0.80 to 1.20 in 0.05 that fires, so 0.80 means
* 0.80 or less, and 1.25 if none fires;
* 0.80, 1.00 and 1.20 run first, then the three steps of the half that holds the threshold.
set failures = 0

foreach ith 4u 10u 20u 40u
  set worst = 1
  foreach tag 16 22
    let ref = $tag / 10
    alterparam reference = $&ref
    alterparam threshold = $ith
    alterparam first_step = 0.8
    alterparam second_step = 1
    alterparam third_step = 1.2
    reset
    tran 10n 800n
    meas tran core_supply find v(vddd) at=1n
    let core_half = core_supply / 2
    meas tran low_peak max v(disc) from=50n to=300n
    meas tran middle_peak max v(disc) from=300n to=550n
    meas tran high_peak max v(disc) from=550n to=800n
    let fires_low = low_peak gt core_half
    let fires_middle = middle_peak gt core_half
    let fires_high = high_peak gt core_half
    let count = $failures + fires_low + 1 - fires_high
    set failures = "$&count"

    * each run opens a new plot, so values pass to the second run as shell variables
    set ratio = 0.8
    if low_peak < core_half
      let base = 1 - 0.2 * fires_middle
      let last = fires_middle + (1 - fires_middle) * (1.25 - 0.05 * fires_high)
      set base = "$&base"
      set ratio = "$&last"
      set half = "$&core_half"
      let step = base + 0.05
      alterparam first_step = $&step
      let step = base + 0.1
      alterparam second_step = $&step
      let step = base + 0.15
      alterparam third_step = $&step
      reset
      tran 10n 800n
      meas tran low_peak max v(disc) from=50n to=300n
      meas tran middle_peak max v(disc) from=300n to=550n
      meas tran high_peak max v(disc) from=550n to=800n
      if high_peak > $half
        let step = $base + 0.15
        set ratio = "$&step"
      end
      if middle_peak > $half
        let step = $base + 0.1
        set ratio = "$&step"
      end
      if low_peak > $half
        let step = $base + 0.05
        set ratio = "$&step"
      end
    end

    echo "threshold_{$ith}a_vref{$tag}_ratio = $ratio"
    let distance = abs($ratio - 1)
    if distance > abs($worst - 1)
      set worst = "$ratio"
    end
  end
  echo "threshold_{$ith}a_ratio = $worst"
end

echo "threshold_failures = $failures"
.endc
.end
