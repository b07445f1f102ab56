channel charge gain bench
.include sources.spice
.include ../spice/channel.spice
.include channel_setup.spice

.param vdd=3.3 vddd=1.2

* self-triggered at the lowest threshold, read 280 ns after each event and cleared at 300 ns
* each charge starts 2 ns after a rising clock edge, so that its disc edge falls between
* rising edges and both events of a range open windows of the same length
* range is raised inside the second event's window and latched when the channel next goes idle
Ithreshold ith_source 0 4u
Vtrig trig_source 0 0
Vclear clear_source 0 pwl(0 0
+ 0.5u 0 0.5002u {vddd} 0.54u {vddd} 0.5402u 0
+ 1.2u 0 1.2002u {vddd} 1.24u {vddd} 1.2402u 0
+ 2.2u 0 2.2002u {vddd} 2.24u {vddd} 2.2402u 0)
Vrange range_source 0 pwl(0 0 1.0u 0 1.0002u {vddd})

* sipm
Xhigh_small in sipm_pulse charge=0.5p start=0.205u
Xhigh_large in sipm_pulse charge=1.5p start=0.905u
Xlow_small in sipm_pulse charge=1.5p start=1.905u
Xlow_large in sipm_pulse charge=4.5p start=2.605u

* a relative tolerance of 1e-3 instead of the project's 1e-4 takes a quarter fewer points
* and moved the gains by at most 0.06% at tt, ss_cold and ff_cold (held peaks by 1.1 mV)
.options reltol=1e-3
.tran 1n 2.9u 0 5n
.save v(vout) v(disc) v(pileup) v(vddd) v(vbl)

.control
run
meas tran held_high_small find v(vout) at=0.485u
meas tran held_high_large find v(vout) at=1.185u
meas tran held_low_small find v(vout) at=2.185u
meas tran held_low_large find v(vout) at=2.885u
let gain_high = (held_high_large - held_high_small) / 1.0
let gain_low = (held_low_large - held_low_small) / 3.0
echo "gain_high_vpc = $&gain_high"
echo "gain_low_vpc = $&gain_low"

* pedestal: the held value above vbl where each range's line through its two events
* crosses zero charge; the channel deck reads an empty trig window at each corner
meas tran reference find v(vbl) at=0.1u
let pedestal_high_mv = (held_high_small - 0.5 * gain_high - reference) * 1000
let pedestal_low_mv = (held_low_small - 1.5 * gain_low - reference) * 1000
echo "pedestal_high_mv = $&pedestal_high_mv"
echo "pedestal_low_mv = $&pedestal_low_mv"

* one disc edge within 20 ns of each charge and no other, and no pileup flag, at 4 uA
meas tran supply_digital find v(vddd) at=0.1u
let half = supply_digital / 2
meas tran edge_1 when v(disc)=half rise=1
meas tran edge_2 when v(disc)=half rise=2
meas tran edge_3 when v(disc)=half rise=3
meas tran edge_4 when v(disc)=half rise=4
let edge_5 = 0
meas tran edge_5 when v(disc)=half rise=5
meas tran pileup_high_small find v(pileup) at=0.485u
meas tran pileup_high_large find v(pileup) at=1.185u
meas tran pileup_low_small find v(pileup) at=2.185u
meas tran pileup_low_large find v(pileup) at=2.885u
let edges = vector(4)
let edges[0] = edge_1
let edges[1] = edge_2
let edges[2] = edge_3
let edges[3] = edge_4
compose starts values 0.205u 0.905u 1.905u 2.605u
let edge_delays_ns = (edges - starts) * 1e9
let disc_failures = 0
if (vecmax(edge_delays_ns) > 20) or (vecmin(edge_delays_ns) < 0)
  let disc_failures = disc_failures + 1
  echo "fail: disc edges do not follow the charges one to one"
end
if edge_5 > 0
  let disc_failures = disc_failures + 1
  echo "fail: an extra disc edge"
end
if (pileup_high_small > half) or (pileup_high_large > half) or (pileup_low_small > half) or (pileup_low_large > half)
  let disc_failures = disc_failures + 1
  echo "fail: a pileup flag without a second charge"
end
echo "disc_failures = $&disc_failures"
.endc
.end
