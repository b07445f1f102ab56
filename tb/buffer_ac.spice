input buffer current bandwidth, input resistance, mirror ratio and input error
.include sources.spice

.param vdd=3.3 vddd=1.2 reference=1.8

* supplies and bias, unused legs into block-like diodes
Vdda vdda 0 {vdd}
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator
XMintegrator_leg bias_integrator bias_integrator 0 0 sg13_hv_nmos w=8u l=2u
XMholder_leg bias_holder bias_holder 0 0 sg13_hv_nmos w=8u l=2u
XMdiscriminator_leg bias_discriminator bias_discriminator 0 0 sg13_hv_nmos w=8u l=2u
XMpeak_leg bias_peak bias_peak 0 0 sg13_hv_nmos w=8u l=2u

* detector and signal current
Xreferences vref vbl module_references reference={reference}
Xdetector in sipm_detector
Isignal 0 in dc 0 ac 1

* outputs held at the summing node and at the comparison node's idle level
Vsumming summing_source 0 0.3
Rsumming summing_source summing_level 10
Vsumming_ammeter summing_level summing 0
Vcomparison comparison_level 0 1.55
Vcomparison_ammeter comparison_level comparison 0

Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref summing comparison regulation regulation cascode cascode servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer

.control
* current transfer to the 1:1 output
ac dec 40 100k 2g
let transfer = mag(i(vcomparison_ammeter))
let normalized = transfer / transfer[0]
meas ac bandwidth when normalized=0.7071 fall=1
let input_impedance = mag(v(in))
meas ac rin find input_impedance at=100k
let bandwidth_mhz = bandwidth / 1e6
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "rin_ohm = $&rin"

* 10:1 ratio over the signal range, idle to the 6 pC peak
dc Isignal 0 137u 1u
let last = length(v(in)) - 1
let ratio = (i(vsumming_ammeter)[last] - i(vsumming_ammeter)[0]) / 137u
let mirror_ratio_error_pct = (10 * ratio - 1) * 100
echo "mirror_ratio_error_pct = $&mirror_ratio_error_pct"

* input held at vref across the signal range
alterparam reference=1.6
reset
dc Isignal 0 137u 1u
let error = abs(v(in) - v(vref)) * 1000
let vin_error_1v6_mv = vecmax(error)
echo "vin_error_1v6_mv = $&vin_error_1v6_mv"

alterparam reference=2.2
reset
dc Isignal 0 137u 1u
let error = abs(v(in) - v(vref)) * 1000
let vin_error_2v2_mv = vecmax(error)
echo "vin_error_2v2_mv = $&vin_error_2v2_mv"
.endc
.end
