channel function bench
.include sources.spice
.include ../spice/channel.spice
.include channel_setup.spice

.param vdd=3.3 vddd=1.2

Ithreshold ith_source 0 pwl(0 10u 7.3u 10u 7.31u 20u)
Vtrig trig_source 0 pwl(0 0
+ 1.997u 0 1.9972u {vddd} 2.02u {vddd} 2.0202u 0
+ 3.997u 0 3.9972u {vddd} 4.02u {vddd} 4.0202u 0)
Vclear clear_source 0 pwl(0 0
+ 1.4u 0 1.4002u {vddd} 1.44u {vddd} 1.4402u 0
+ 2.4u 0 2.4002u {vddd} 2.44u {vddd} 2.4402u 0
+ 3.4u 0 3.4002u {vddd} 3.44u {vddd} 3.4402u 0
+ 4.4u 0 4.4002u {vddd} 4.44u {vddd} 4.4402u 0
+ 5.45u 0 5.4502u {vddd} 5.49u {vddd} 5.4902u 0
+ 6.9u 0 6.9002u {vddd} 6.94u {vddd} 6.9402u 0
+ 8.4u 0 8.4002u {vddd} 8.44u {vddd} 8.4402u 0
+ 9.3u 0 9.3002u {vddd} 9.34u {vddd} 9.3402u 0)
Vrange range_source 0 pwl(0 0
+ 2.7u 0 2.7002u {vddd} 3.1u {vddd} 3.1002u 0 3.3u 0 3.3002u {vddd}
+ 7.3u {vddd} 7.3002u 0)

* sipm
Xhigh_1pc in sipm_pulse charge=1p start=1u
Xlow_3pc in sipm_pulse charge=3p start=3u
Xfull_scale in sipm_pulse charge=6p start=5u
Xduring_hold in sipm_pulse charge=6p start=5.3u
Xafter_hold in sipm_pulse charge=3p start=6.5u
Xat_20ua in sipm_pulse charge=1p start=8u
Xover_range in sipm_pulse charge=6p start=8.9u
Xafter_over_range in sipm_pulse charge=1p start=9.9u

* a relative tolerance of 1e-3 and steps of at most 5 ns take a quarter less time and moved
* the held peaks by at most 1.4 mV at tt
.options reltol=1e-3
.tran 1n 10.35u 0 5n
.save v(vout) v(disc) v(valid) v(pileup) v(vbl) v(vddd) v(xdut.integrator_out)

.control
run
meas tran supply_digital find v(vddd) at=1u
let half = supply_digital / 2
let failures = 0

* held peaks, read before each clear
meas tran held_high_1pc find v(vout) at=1.38u
meas tran held_high_empty find v(vout) at=2.38u
meas tran held_low_3pc find v(vout) at=3.38u
meas tran held_low_empty find v(vout) at=4.38u
meas tran held_full_scale find v(vout) at=5.43u
meas tran held_after_hold find v(vout) at=6.88u
meas tran held_at_20ua find v(vout) at=8.38u
meas tran held_over_range find v(vout) at=9.28u
meas tran held_after_over_range find v(vout) at=10.28u
meas tran reference find v(vbl) at=1u

* baselines before each event
meas tran base_1 find v(xdut.integrator_out) at=0.99u
meas tran base_2 find v(xdut.integrator_out) at=1.99u
meas tran base_3 find v(xdut.integrator_out) at=2.99u
meas tran base_4 find v(xdut.integrator_out) at=3.99u
meas tran base_5 find v(xdut.integrator_out) at=4.99u
meas tran base_6 find v(xdut.integrator_out) at=6.49u
meas tran base_7 find v(xdut.integrator_out) at=7.99u
meas tran base_8 find v(xdut.integrator_out) at=8.89u
meas tran base_9 find v(xdut.integrator_out) at=9.89u

* disc edges, one per event above threshold
meas tran edge_1 when v(disc)=half rise=1
meas tran edge_2 when v(disc)=half rise=2
meas tran edge_3 when v(disc)=half rise=3
meas tran edge_4 when v(disc)=half rise=4
meas tran edge_5 when v(disc)=half rise=5
meas tran edge_6 when v(disc)=half rise=6
meas tran edge_7 when v(disc)=half rise=7
meas tran edge_8 when v(disc)=half rise=8
let edge_9 = 0
meas tran edge_9 when v(disc)=half rise=9

* pileup flags before each clear
meas tran pileup_high_1pc find v(pileup) at=1.38u
meas tran pileup_full_scale find v(pileup) at=5.43u
meas tran pileup_after_hold find v(pileup) at=6.88u
meas tran valid_high_1pc find v(valid) at=1.38u
meas tran valid_full_scale find v(valid) at=5.43u

* charges in pC against the nominal gains
let charge_high_1pc = (held_high_1pc - reference) / 0.99
let charge_low_3pc = (held_low_3pc - reference) / 0.330
let charge_full_scale = (held_full_scale - reference) / 0.330
let charge_after_hold = (held_after_hold - reference) / 0.330
let charge_at_20ua = (held_at_20ua - reference) / 0.99
let charge_over_range = (held_over_range - reference) / 0.99
let charge_after_over_range = (held_after_over_range - reference) / 0.99
let empty_high_mv = (held_high_empty - reference) * 1000
let empty_low_mv = (held_low_empty - reference) * 1000

if abs(charge_high_1pc - 1) > 0.15
  let failures = failures + 1
  echo "fail: 1 pc in the high range reads $&charge_high_1pc"
end
if abs(charge_low_3pc / 3 - 1) > 0.15
  let failures = failures + 1
  echo "fail: 3 pc in the low range reads $&charge_low_3pc"
end
if abs(charge_full_scale / 6 - 1) > 0.15
  let failures = failures + 1
  echo "fail: full scale reads $&charge_full_scale"
end
if abs(charge_after_hold / 3 - 1) > 0.15
  let failures = failures + 1
  echo "fail: the event after a pile-up reads $&charge_after_hold"
end
if abs(charge_at_20ua - 1) > 0.15
  let failures = failures + 1
  echo "fail: 1 pc at 20 ua reads $&charge_at_20ua"
end
if charge_over_range < 1.7
  let failures = failures + 1
  echo "fail: 6 pc in the high range reads $&charge_over_range, under the range's top"
end
if abs(charge_after_over_range - 1) > 0.15
  let failures = failures + 1
  echo "fail: 1 pc after an over-range event reads $&charge_after_over_range"
end
if abs(empty_high_mv) > 10
  let failures = failures + 1
  echo "fail: empty window in the high range reads $&empty_high_mv mv"
end
if abs(empty_low_mv) > 10
  let failures = failures + 1
  echo "fail: empty window in the low range reads $&empty_low_mv mv"
end

let baselines = vector(9)
let baselines[0] = base_1
let baselines[1] = base_2
let baselines[2] = base_3
let baselines[3] = base_4
let baselines[4] = base_5
let baselines[5] = base_6
let baselines[6] = base_7
let baselines[7] = base_8
let baselines[8] = base_9
let baseline_error_mv = vecmax(abs(baselines - 0.3)) * 1000
if baseline_error_mv > 10
  let failures = failures + 1
  echo "fail: a baseline is $&baseline_error_mv mv from 300 mv"
end

let edges = vector(8)
let edges[0] = edge_1
let edges[1] = edge_2
let edges[2] = edge_3
let edges[3] = edge_4
let edges[4] = edge_5
let edges[5] = edge_6
let edges[6] = edge_7
let edges[7] = edge_8
compose starts values 1u 3u 5u 5.3u 6.5u 8u 8.9u 9.9u
let edge_delays_ns = (edges - starts) * 1e9
if (vecmax(edge_delays_ns) > 20) or (vecmin(edge_delays_ns) < 0)
  let failures = failures + 1
  echo "fail: disc edges do not follow the events one to one"
end
if edge_9 > 0
  let failures = failures + 1
  echo "fail: an extra disc edge"
end

if (pileup_full_scale < half) or (pileup_high_1pc > half) or (pileup_after_hold > half)
  let failures = failures + 1
  echo "fail: pileup flag"
end
if (valid_high_1pc < half) or (valid_full_scale < half)
  let failures = failures + 1
  echo "fail: valid flag"
end

let edge_delay_max = vecmax(edge_delays_ns)
echo "edge_delay_max_ns = $&edge_delay_max"
echo "held_high_1pc_v = $&held_high_1pc"
echo "held_low_3pc_v = $&held_low_3pc"
echo "held_full_scale_v = $&held_full_scale"
echo "held_after_hold_v = $&held_after_hold"
echo "held_at_20ua_v = $&held_at_20ua"
echo "held_over_range_v = $&held_over_range"
echo "held_after_over_range_v = $&held_after_over_range"
echo "empty_high_mv = $&empty_high_mv"
echo "empty_low_mv = $&empty_low_mv"
echo "baseline_error_mv = $&baseline_error_mv"
echo "failures = $&failures"
.endc
.end
