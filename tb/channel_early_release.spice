channel released right after vddd is up, then reset inside an event's window
.include sources.spice
.include ../spice/channel.spice
.include power_up.spice

.param vdd=3.3 vddd=1.2
.param release=11.2u
.param first={release+settle+0.2u}
.param full_scale={first+0.8u}
.param reset={full_scale+50n}
.param second_release={reset+100n}
.param second={second_release+settle+0.2u}
.csparam release={release} settle={settle} first={first} full_scale={full_scale}
.csparam second_release={second_release} second={second}

* rst_n released 0.2 us after vddd is up, then low for 100 ns inside a 2 pc event's window
Vrst rst_source 0 pwl(0 {vddd} 1n {vddd} 1.2n 0 {release} 0 {release+0.2n} {vddd}
+ {reset} {vddd} {reset+0.2n} 0 {second_release} 0 {second_release+0.2n} {vddd})
Vclear clear_source 0 pwl(0 0 {first+0.3u} 0 {first+0.3002u} {vddd} {first+0.34u} {vddd} {first+0.3402u} 0)

Vclock_control clock_control 0 pwl(0 0 {release-0.2u} 0 {release-0.2u+1p} 1 {release+settle} 1 {release+settle+1p} 2
+ {reset} 2 {reset+1p} 1 {second_release+settle} 1 {second_release+settle+1p} 2)

Xfirst in sipm_pulse charge=1p start={first}
Xfull_scale in sipm_pulse charge=2p start={full_scale}
Xsecond in sipm_pulse charge=1p start={second}

* steps of up to 100 ns before the clock starts
.tran 5n {second+0.35u} 0 100n
.save v(vout) v(disc) v(busy) v(vbl) v(vddd) v(xdut.integrator_out) v(xdut.ready_a)

.control
run
let failures = 0
let reset_failures = 0
meas tran core_supply find v(vddd) at=12u
let half = core_supply / 2

* out of reset by the stated time
meas tran idle_time when v(busy)=half fall=1
let idle_us = (idle_time - release) * 1e6
if idle_time > release + settle
  let failures = failures + 1
  echo "fail: busy fell $&idle_us us after the release"
end

* baseline before the first event and no disc edge since the release
let before = first - 10n
meas tran baseline find v(xdut.integrator_out) at=$&before
meas tran reference find v(vbl) at=$&before
let baseline_error_mv = abs(baseline - reference) * 1000
if baseline_error_mv > 10
  let failures = failures + 1
  echo "fail: the baseline is $&baseline_error_mv mv from vbl before the first event"
end
* disc may move while the references settle in the start-up state, but not after it
meas tran ready_time when v(xdut.ready_a)=1.5 rise=1
meas tran quiet_peak max v(disc) from=$&ready_time to=$&before
if quiet_peak > half
  let failures = failures + 1
  echo "fail: disc rose between the end of the start-up state and the first event"
end

* first event, 1 pc in the high range
let read = first + 0.28u
meas tran held find v(vout) at=$&read
let first_error_pct = ((held - reference) / 0.99 - 1) * 100
if abs(first_error_pct) > 15
  let failures = failures + 1
  echo "fail: the first event reads $&first_error_pct % off"
end

* after the reset in the full-scale window: out of reset, baseline and a 1 pc event
meas tran second_idle_time when v(busy)=half fall=3
let second_idle_us = (second_idle_time - second_release) * 1e6
if second_idle_time > second_release + settle
  let reset_failures = reset_failures + 1
  echo "fail: busy fell $&second_idle_us us after the second release"
end
let second_before = second - 10n
meas tran second_baseline find v(xdut.integrator_out) at=$&second_before
let second_baseline_error_mv = abs(second_baseline - reference) * 1000
if second_baseline_error_mv > 10
  let reset_failures = reset_failures + 1
  echo "fail: the baseline is $&second_baseline_error_mv mv from vbl after the reset"
end
meas tran second_quiet_peak max v(disc) from=$&second_release to=$&second_before
if second_quiet_peak > half
  let reset_failures = reset_failures + 1
  echo "fail: disc rose between the second release and the next event"
end
let second_read = second + 0.28u
meas tran second_held find v(vout) at=$&second_read
let second_error_pct = ((second_held - reference) / 0.99 - 1) * 100
if abs(second_error_pct) > 15
  let reset_failures = reset_failures + 1
  echo "fail: the event after the reset reads $&second_error_pct % off"
end

let ready_us = (ready_time - release) * 1e6
echo "ready_us = $&ready_us"
echo "idle_us = $&idle_us"
echo "baseline_error_mv = $&baseline_error_mv"
echo "first_error_pct = $&first_error_pct"
echo "second_idle_us = $&second_idle_us"
echo "second_baseline_error_mv = $&second_baseline_error_mv"
echo "second_error_pct = $&second_error_pct"
echo "failures = $&failures"
echo "reset_failures = $&reset_failures"
.endc
.end
