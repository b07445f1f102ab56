channel start-up from the supply ramps
.include sources.spice
.include ../spice/channel.spice

.param vdd=3.3 vddd=1.2
.param release=40u event=46u

* vdda from 0 in 10 us, vddd 1 us later, references with vdda
Vdda_source vdda_source 0 pwl(0 0 10u {vdd})
Rdda vdda_source vdda 1
Vddd_source vddd_source 0 pwl(0 0 10u 0 11u {vddd})
Rddd vddd_source vddd 1
Vref_source vref_source 0 pwl(0 0 10u 1.8)
Rref vref_source vref 1k
Cref vref 0 10p
Vbl_source vbl_source 0 pwl(0 0 10u 0.3)
Rbl vbl_source vbl 1k
Cbl vbl 0 10p

* lowest threshold, the most prone to a false edge
Ithreshold ith_source 0 4u
Rthreshold ith_source ith 1k
Rthreshold_output ith_source 0 10meg
Cthreshold ith 0 1p

* clock from 0.1 us before the release, rst_n low until then
* The clock starts late only to save run time. The 1 ns high at the start of rst_n gives the
* co-simulated logic the falling edge that resets it, as the asynchronous reset does in silicon.
* the clock source of tb/channel_setup.spice
Vclock_start clock_start 0 pwl(0 0 {release-0.1097u-1p} 0 {release-0.1097u} 1)
Aclock clock_start clk_source bench_clock
.model bench_clock square(cntl_array=[0 1] freq_array=[1 100meg] out_low=0 out_high={vddd}
+ duty_cycle=0.03 rise_time=0.1n fall_time=9.6n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 {vddd} 1n {vddd} 1.2n 0 {release} 0 {release+0.2n} {vddd})
Rrst rst_source rst_n 50
Vtrig trig_source 0 0
Rtrig trig_source trig 50
Vclear clear_source 0 0
Rclear clear_source clear 50
Vrange range_source 0 0
Rrange range_source range 50

* detector and loads
Xdetector in sipm_detector
Xfirst in sipm_pulse charge=1p start={event}
Cadc vout 0 2p
Cdisc disc 0 20f
Cvalid valid 0 20f
Cbusy busy 0 20f
Cpileup pileup 0 20f

Xdut in vref vbl ith range clk rst_n trig clear disc valid busy pileup vout vdda vddd 0 channel

* steps of up to 100 ns before the clock starts; 5 ns would take two fifths more points for the same figures
.tran 5n 46.35u 0 100n
.save v(vout) v(disc) v(vbl) v(vddd) v(xdut.integrator_out) v(xdut.ready_a)

.control
run
let failures = 0
meas tran core_supply find v(vddd) at=25u
let half = core_supply / 2

* baseline just before the first event
meas tran baseline find v(xdut.integrator_out) at=45.99u
meas tran reference find v(vbl) at=45.99u
let baseline_error_mv = abs(baseline - reference) * 1000
if baseline_error_mv > 10
  let failures = failures + 1
  echo "fail: the baseline is $&baseline_error_mv mv from vbl before the first event"
end

* no disc edge between the release and the event
meas tran quiet_peak max v(disc) from=40u to=45.99u
let false_edges = quiet_peak gt half
if false_edges > 0
  let failures = failures + 1
  echo "fail: disc rose between the release of rst_n and the first event"
end

* first event, 1 pc in the high range
meas tran event_peak max v(disc) from=46u to=46.1u
if event_peak < half
  let failures = failures + 1
  echo "fail: the first event gave no disc edge"
end
meas tran held find v(vout) at=46.28u
let first_charge_pc = (held - reference) / 0.99
let first_error_pct = (first_charge_pc - 1) * 100
if abs(first_error_pct) > 15
  let failures = failures + 1
  echo "fail: the first event reads $&first_charge_pc pc"
end

* when the analog side saw ready
meas tran ready_time when v(xdut.ready_a)=1.5 rise=1
let ready_us = ready_time * 1e6

echo "ready_us = $&ready_us"
echo "baseline_error_mv = $&baseline_error_mv"
echo "first_error_pct = $&first_error_pct"
echo "false_edges = $&false_edges"
echo "first_event_us = 46"
echo "failures = $&failures"
.endc
.end
