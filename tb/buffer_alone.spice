drawn input buffer with its bias cell, current bandwidth to the 1:1 output
.include sources.spice

.param vdd=3.3 reference=1.8

* supply and the 10 uA reference of the bias generator's leg
Vdda vdda 0 {vdd}
Ireference vdda ibias 10u
Rreference vdda ibias 10meg
Creference vdda ibias 1p

* detector and signal current
Xreferences vref vbl module_references reference={reference}
Xdetector in sipm_detector
Isignal 0 in dc 0 ac 1

* outputs held at the summing node and at the comparison node's idle level
Vsumming summing_source 0 0.3
Rsumming summing_source summing_level 10
Vsumming_ammeter summing_level summing 0
Vcomparison comparison_level 0 1.6
Vcomparison_ammeter comparison_level comparison 0

Xbuffer_bias vref common ibias pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref summing comparison regulation regulation cascode cascode servo common ibias pmos_bias load_bias source_gate vdda 0 input_buffer

.control
save vcomparison_ammeter#branch

* current transfer to the 1:1 output at each reference
* Each run makes a plot of its own, so its figure is kept in a variable.
alterparam reference=1.6
reset
ac dec 40 100k 2g
let transfer = mag(i(vcomparison_ammeter))
let normalized = transfer / transfer[0]
meas ac bandwidth_1v6 when normalized=0.7071 fall=1
let bandwidth_1v6_mhz = bandwidth_1v6 / 1e6
echo "bandwidth_1v6_mhz = $&bandwidth_1v6_mhz"
set at_1v6 = $&bandwidth_1v6_mhz

alterparam reference=1.8
reset
ac dec 40 100k 2g
let transfer = mag(i(vcomparison_ammeter))
let normalized = transfer / transfer[0]
meas ac bandwidth_1v8 when normalized=0.7071 fall=1
let bandwidth_1v8_mhz = bandwidth_1v8 / 1e6
echo "bandwidth_1v8_mhz = $&bandwidth_1v8_mhz"
set at_1v8 = $&bandwidth_1v8_mhz

alterparam reference=2.2
reset
ac dec 40 100k 2g
let transfer = mag(i(vcomparison_ammeter))
let normalized = transfer / transfer[0]
meas ac bandwidth_2v2 when normalized=0.7071 fall=1
let bandwidth_2v2_mhz = bandwidth_2v2 / 1e6
echo "bandwidth_2v2_mhz = $&bandwidth_2v2_mhz"

let bandwidth_mhz = bandwidth_2v2_mhz
if $at_1v6 < bandwidth_mhz
  let bandwidth_mhz = $at_1v6
end
if $at_1v8 < bandwidth_mhz
  let bandwidth_mhz = $at_1v8
end
echo "bandwidth_mhz = $&bandwidth_mhz"
.endc
.end
