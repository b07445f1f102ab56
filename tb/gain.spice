channel charge gain bench
.include sources.spice
.include ../spice/channel.spice
.include channel_setup.spice

.param vdd=3.3 vddd=1.2

* self-triggered at the lowest threshold, read 280 ns after each event and cleared at 300 ns
* range is raised inside the second event's hold and latched when the channel next goes idle
Ithreshold ith_source 0 4u
Vtrig trig_source 0 0
Vclear clear_source 0 pwl(0 0
+ 0.5u 0 0.5002u {vddd} 0.54u {vddd} 0.5402u 0
+ 1.2u 0 1.2002u {vddd} 1.24u {vddd} 1.2402u 0
+ 2.2u 0 2.2002u {vddd} 2.24u {vddd} 2.2402u 0
+ 2.9u 0 2.9002u {vddd} 2.94u {vddd} 2.9402u 0)
Vrange range_source 0 pwl(0 0 1.0u 0 1.0002u {vddd})

* sipm
Xhigh_small in sipm_pulse charge=0.5p start=0.2u
Xhigh_large in sipm_pulse charge=1.5p start=0.9u
Xlow_small in sipm_pulse charge=1.5p start=1.9u
Xlow_large in sipm_pulse charge=4.5p start=2.6u

.tran 1n 2.95u
.save v(vout)

.control
run
meas tran held_high_small find v(vout) at=0.48u
meas tran held_high_large find v(vout) at=1.18u
meas tran held_low_small find v(vout) at=2.18u
meas tran held_low_large find v(vout) at=2.88u
let gain_high = (held_high_large - held_high_small) / 1.0
let gain_low = (held_low_large - held_low_small) / 3.0
echo "gain_high_vpc = $&gain_high"
echo "gain_low_vpc = $&gain_low"
.endc
.end
