input buffer current bandwidth, input resistance, mirror ratio and input error
.include sources.spice

.param vdd=3.3 vddd=1.2 reference=1.8

* supplies and bias
Vdda vdda 0 {vdd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator

* module side
Xreferences vref vbl module_references reference={reference}

* detector and signal current
Xdetector in sipm_detector
Isignal 0 in dc 0 ac 1

* unused bias leg into a block-like diode
XMpeak_leg bias_peak bias_peak 0 0 sg13_hv_nmos w=8u l=2u

* input stage
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref buffer_summing buffer_comparison regulation regulation cascode cascode servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer

* next stages in idle, through ammeters
Vsumming_ammeter summing buffer_summing 0
Xintegrator summing integrator_out integrator_out vbl idle idle idle vdda bias_integrator vdda 0 integrator
Xholder integrator_out summing vbl idle holder_error holder_error vdda bias_holder vdda 0 baseline_holder
Vcomparison_ammeter comparison buffer_comparison 0
Xdiscriminator comparison threshold discriminator_out idle bias_discriminator vdda 0 null null clamp clamp clamp_sense discriminator
Ithreshold threshold 0 4u
Vidle idle 0 0

* level holders for the dc sweeps
* Open in the ac runs. In the sweeps they hold the summing node, since the integrator cannot
* take a dc signal, and the comparison node, which the clamp would otherwise move.
Vsumming_level summing_level 0 0.3
Rsumming_hold summing_level summing 1e12
Vcomparison_level comparison_level 0 1.7
Rcomparison_hold comparison_level comparison 1e12

.control
* results pass between runs as shell variables, since each analysis opens a new plot
set worst_bandwidth = 1e12
set worst_rin = 0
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

  * gaps across the thick-oxide capacitors, which must stay inverted
  op
  let gap = min(v(vdda) - v(source_gate), min(v(vdda) - v(pmos_bias), v(vdda) - v(load_bias)))
  echo "capacitor_gap_{$label}_v = $&gap"

  * current transfer to the 1:1 output
  ac dec 40 100k 2g
  let transfer = mag(i(vcomparison_ammeter))
  let normalized = transfer / transfer[0]
  let bandwidth = 0
  meas ac bandwidth when normalized=0.7071 fall=1
  let input_impedance = mag(v(in))
  meas ac rin find input_impedance at=100k
  let bandwidth = bandwidth / 1e6
  if bandwidth < $worst_bandwidth
    set worst_bandwidth = "$&bandwidth"
  end
  if rin > $worst_rin
    set worst_rin = "$&rin"
  end
  echo "bandwidth_{$label}_mhz = $&bandwidth"
  echo "rin_{$label}_ohm = $&rin"

  * input held at vref from idle to the 6 pC peak
  alter rsumming_hold = 10
  alter rcomparison_hold = 1
  dc Isignal 0 137u 1u
  let error = abs(v(in) - v(vref)) * 1000
  let vin_error = vecmax(error)
  echo "vin_error_{$label}_mv = $&vin_error"
  let offset = (v(in)[0] - v(vref)[0]) * 1000
  echo "vin_idle_offset_{$label}_mv = $&offset"
  let last = length(v(in)) - 1
  let ratio = (i(vsumming_ammeter)[last] - i(vsumming_ammeter)[0]) / 137u
  let ratio_error = (10 * ratio - 1) * 100
  echo "mirror_ratio_error_{$label}_pct = $&ratio_error"
  if $reference = 1.8
    set mirror_ratio_error = "$&ratio_error"
  end
  let summing_shift = (v(summing)[last] - v(summing)[0]) * 1000
  echo "summing_shift_{$label}_mv = $&summing_shift"
  alter rsumming_hold = 1e12
  alter rcomparison_hold = 1e12
end

echo "bandwidth_mhz = $worst_bandwidth"
echo "rin_ohm = $worst_rin"
echo "mirror_ratio_error_pct = $mirror_ratio_error"
.endc
.end
