channel pile-up flag while disc is high
.include sources.spice
.include ../spice/channel.spice
.include channel_setup.spice

.param vdd=3.3 vddd=1.2

* at the lowest threshold, where disc stays high longest: a single full-scale event in each
* range, and a 2 pc event with a 1 pc event 60 ns after it, while disc is still high
Ithreshold ith_source 0 4u
Vtrig trig_source 0 0
Vclear clear_source 0 pwl(0 0
+ 0.5u 0 0.5002u {vddd} 0.54u {vddd} 0.5402u 0
+ 1.2u 0 1.2002u {vddd} 1.24u {vddd} 1.2402u 0
+ 2.2u 0 2.2002u {vddd} 2.24u {vddd} 2.2402u 0)
Vrange range_source 0 pwl(0 0 1.0u 0 1.0002u {vddd})

Xsingle_high in sipm_pulse charge=2p start=0.205u
Xfirst in sipm_pulse charge=2p start=0.905u
Xsecond in sipm_pulse charge=1p start=0.965u
Xsingle_low in sipm_pulse charge=6p start=1.905u

.options reltol=1e-3
.tran 1n 2.3u 0 5n
.save v(disc) v(pileup) v(vddd)

.control
run
meas tran supply_digital find v(vddd) at=0.1u
let half = supply_digital / 2
meas tran pileup_single_high find v(pileup) at=0.49u
meas tran pileup_double find v(pileup) at=1.19u
meas tran pileup_single_low find v(pileup) at=2.19u
let pileup_failures = 0
if pileup_single_high > half
  let pileup_failures = pileup_failures + 1
  echo "fail: a single 2 pc event set pileup"
end
if pileup_double < half
  let pileup_failures = pileup_failures + 1
  echo "fail: a 1 pc event 60 ns after a 2 pc event set no pileup"
end
if pileup_single_low > half
  let pileup_failures = pileup_failures + 1
  echo "fail: a single 6 pc event set pileup"
end

* disc still high when the second event starts, so only the re-arming comparison can see it
meas tran disc_at_second find v(disc) at=0.965u
let disc_high_at_second = disc_at_second gt half
echo "disc_high_at_second = $&disc_high_at_second"
echo "pileup_failures = $&pileup_failures"
.endc
.end
