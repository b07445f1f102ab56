discriminator offset after the idle null, one mismatch sample
.include sources.spice

.param vdd=3.3 vddd=1.2
.param reference=1.8 cell_charge=0 freeze_time=1 ramp=0

* supplies and bias, unused legs into block-like diodes
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator
XMintegrator_leg bias_integrator bias_integrator 0 0 sg13_hv_nmos w=8u l=2u
XMholder_leg bias_holder bias_holder 0 0 sg13_hv_nmos w=8u l=2u
XMpeak_leg bias_peak bias_peak 0 0 sg13_hv_nmos w=8u l=2u

* module side, lowest threshold
Xreferences vref vbl module_references reference={reference}
Xthreshold ith threshold_sink current=4u
* busy from the sequencer
Vfreeze_source freeze_source 0 pwl(0 0 {freeze_time} 0 {freeze_time+0.3n} {vdd})
Rfreeze freeze_source freeze 1k

* detector, one microcell at 20 ns
Xdetector in sipm_detector
Xcell in sipm_pulse charge={cell_charge} start=20n

* slow test ramp into the sipm node, 2 uA/us through the threshold, metered
Itest 0 test pwl(0 0 20n 0 220n {2u*ramp} 2.22u {6u*ramp})
Rtest test 0 10meg
Vtest_meter test in 0

* summing node held by the integrator
Vsumming_source summing_source 0 0.3
Rsumming summing_source summing 10

* chain under test, loops closed as in the channel
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref summing comparison regulation regulation cascode cascode servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer
Xdiscriminator comparison ith timing freeze bias_discriminator vdda 0 null null clamp clamp clamp_sense discriminator
Xlevel_down timing disc_core vdda vddd 0 level_down
Cwire_disc_core disc_core 0 5f
Xpin_disc disc disc_core vddd 0 sg13g2_buf_8
Cdisc disc 0 20f

.save v(timing) v(vdda) v(null) i(vtest_meter)

.control
* The offset is the input current at which the discriminator output switches on a 2 uA/us
* ramp, with the idle-null loop frozen by busy where it settled, minus the 4 uA threshold.
* It is the error of the clamp's idle current against the threshold, referred to the sipm
* node. The freeze moves the hold node by under 1 mV, some 10 nA at the comparison node.
set worst = 0
set idle_edges = 0
set cell_fires = 0

foreach tag 16 22
  let ref = $tag / 10
  alterparam reference = $&ref

  * idle stretch and one microcell, null loop running, in steps of at most 50 ps
  alterparam freeze_time = 1
  alterparam ramp = 0
  alterparam cell_charge = 60f
  reset
  tran 20p 70n 0 50p
  meas tran supply find v(vdda) at=1n
  let half = supply / 2
  meas tran idle_peak max v(timing) from=2n to=20n
  meas tran cell_peak max v(timing) from=20n to=70n
  if idle_peak > half
    let count = $idle_edges + 1
    set idle_edges = "$&count"
  end
  if cell_peak > half
    let count = $cell_fires + 1
    set cell_fires = "$&count"
  end

  * null loop settled, then frozen, and the test ramp
  alterparam cell_charge = 0
  alterparam freeze_time = 10n
  alterparam ramp = 1
  reset
  tran 1n 2.22u
  meas tran supply find v(vdda) at=1n
  let half = supply / 2
  meas tran switch_current find i(vtest_meter) when v(timing)=half rise=1
  let offset = (abs(switch_current) - 4u) * 1e6
  echo "offset_vref{$tag}_ua = $&offset"
  if abs(offset) > abs($worst)
    set worst = "$&offset"
  end
end

echo "offset_ua = $worst"
echo "idle_edges = $idle_edges"
echo "cell_fires = $cell_fires"
.endc
.end
