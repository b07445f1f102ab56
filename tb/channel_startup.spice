channel start-up from the supply ramps, rst_n released at 40 us
.include sources.spice
.include ../spice/channel.spice
.include power_up.spice

.param vdd=3.3 vddd=1.2
.param release=40u
.param first={release+settle+0.2u}
.csparam release={release} settle={settle} first={first}

Vrst rst_source 0 pwl(0 {vddd} 1n {vddd} 1.2n 0 {release} 0 {release+0.2n} {vddd})
Vclear clear_source 0 0
Vclock_control clock_control 0 pwl(0 0 {release-0.2u} 0 {release-0.2u+1p} 1 {release+settle} 1 {release+settle+1p} 2)
Xfirst in sipm_pulse charge=1p start={first}

* steps of up to 100 ns before the clock starts; 5 ns would take two fifths more points for the same figures
.tran 5n {first+0.35u} 0 100n
.save v(vout) v(disc) v(busy) v(vbl) v(vddd) v(xdut.integrator_out) v(xdut.ready_a)

.control
run
let failures = 0
meas tran core_supply find v(vddd) at=25u
let half = core_supply / 2

* out of reset by the stated time
meas tran idle_time when v(busy)=half fall=1
let idle_us = (idle_time - release) * 1e6
if idle_time > release + settle
  let failures = failures + 1
  echo "fail: busy fell $&idle_us us after the release"
end

* baseline just before the first event
let before = first - 10n
meas tran baseline find v(xdut.integrator_out) at=$&before
meas tran reference find v(vbl) at=$&before
let baseline_error_mv = abs(baseline - reference) * 1000
if baseline_error_mv > 10
  let failures = failures + 1
  echo "fail: the baseline is $&baseline_error_mv mv from vbl before the first event"
end

* no disc edge between the release and the event
let quiet_from = release + 1n
meas tran quiet_peak max v(disc) from=$&quiet_from to=$&before
let false_edges = quiet_peak gt half
if false_edges > 0
  let failures = failures + 1
  echo "fail: disc rose between the release of rst_n and the first event"
end

* first event, 1 pc in the high range
let event_end = first + 0.1u
meas tran event_peak max v(disc) from=$&first to=$&event_end
if event_peak < half
  let failures = failures + 1
  echo "fail: the first event gave no disc edge"
end
let read = first + 0.28u
meas tran held find v(vout) at=$&read
let first_charge_pc = (held - reference) / 0.99
let first_error_pct = (first_charge_pc - 1) * 100
if abs(first_error_pct) > 15
  let failures = failures + 1
  echo "fail: the first event reads $&first_charge_pc pc"
end

* when the analog side saw ready
meas tran ready_time when v(xdut.ready_a)=1.5 rise=1
let ready_us = (ready_time - release) * 1e6

echo "ready_us = $&ready_us"
echo "idle_us = $&idle_us"
echo "baseline_error_mv = $&baseline_error_mv"
echo "first_error_pct = $&first_error_pct"
echo "false_edges = $&false_edges"
echo "failures = $&failures"
.endc
.end
