channel linearity bench
.include sources.spice
.include ../spice/channel.spice
.include channel_setup.spice

.param vdd=3.3 vddd=1.2

* windows opened by trig, 3 ns ahead of each charge, every 0.7 us and 0.8 us across the range change
Ithreshold ith_source 0 40u
Vtrig trig_source 0 pwl(0 0
+ 0.197u 0 0.1972u {vddd} 0.2172u {vddd} 0.2174u 0
+ 0.897u 0 0.8972u {vddd} 0.9172u {vddd} 0.9174u 0
+ 1.597u 0 1.5972u {vddd} 1.6172u {vddd} 1.6174u 0
+ 2.297u 0 2.2972u {vddd} 2.3172u {vddd} 2.3174u 0
+ 2.997u 0 2.9972u {vddd} 3.0172u {vddd} 3.0174u 0
+ 3.697u 0 3.6972u {vddd} 3.7172u {vddd} 3.7174u 0
+ 4.497u 0 4.4972u {vddd} 4.5172u {vddd} 4.5174u 0
+ 5.197u 0 5.1972u {vddd} 5.2172u {vddd} 5.2174u 0
+ 5.897u 0 5.8972u {vddd} 5.9172u {vddd} 5.9174u 0
+ 6.597u 0 6.5972u {vddd} 6.6172u {vddd} 6.6174u 0
+ 7.297u 0 7.2972u {vddd} 7.3172u {vddd} 7.3174u 0
+ 7.997u 0 7.9972u {vddd} 8.0172u {vddd} 8.0174u 0)
Vclear clear_source 0 pwl(0 0
+ 0.5u 0 0.5002u {vddd} 0.54u {vddd} 0.5402u 0
+ 1.2u 0 1.2002u {vddd} 1.24u {vddd} 1.2402u 0
+ 1.9u 0 1.9002u {vddd} 1.94u {vddd} 1.9402u 0
+ 2.6u 0 2.6002u {vddd} 2.64u {vddd} 2.6402u 0
+ 3.3u 0 3.3002u {vddd} 3.34u {vddd} 3.3402u 0
+ 4u 0 4.0002u {vddd} 4.04u {vddd} 4.0402u 0
+ 4.8u 0 4.8002u {vddd} 4.84u {vddd} 4.8402u 0
+ 5.5u 0 5.5002u {vddd} 5.54u {vddd} 5.5402u 0
+ 6.2u 0 6.2002u {vddd} 6.24u {vddd} 6.2402u 0
+ 6.9u 0 6.9002u {vddd} 6.94u {vddd} 6.9402u 0
+ 7.6u 0 7.6002u {vddd} 7.64u {vddd} 7.6402u 0)
Vrange range_source 0 pwl(0 0 4.35u 0 4.3502u {vddd})

* sipm, six charges in each range
Xhigh_1 in sipm_pulse charge=0.1p start=0.2u
Xhigh_2 in sipm_pulse charge=0.5p start=0.9u
Xhigh_3 in sipm_pulse charge=0.9p start=1.6u
Xhigh_4 in sipm_pulse charge=1.3p start=2.3u
Xhigh_5 in sipm_pulse charge=1.7p start=3u
Xhigh_6 in sipm_pulse charge=2.0p start=3.7u
Xlow_1 in sipm_pulse charge=0.3p start=4.5u
Xlow_2 in sipm_pulse charge=1.5p start=5.2u
Xlow_3 in sipm_pulse charge=2.7p start=5.9u
Xlow_4 in sipm_pulse charge=3.9p start=6.6u
Xlow_5 in sipm_pulse charge=5.1p start=7.3u
Xlow_6 in sipm_pulse charge=6.0p start=8u

* a relative tolerance of 1e-3 and steps of at most 5 ns take 30% less time and moved the
* nonlinearity by at most 0.013 points at tt
.options reltol=1e-3
.tran 1n 8.29u 0 5n
.save v(vout) v(xdut.summing) v(vbl)

.control
run
compose readout values 0.48u 1.18u 1.88u 2.58u 3.28u 3.98u 4.78u 5.48u 6.18u 6.88u 7.58u 8.28u
compose charge_high values 0.1 0.5 0.9 1.3 1.7 2.0
compose charge_low values 0.3 1.5 2.7 3.9 5.1 6.0
let held = vector(12)
let index = 0
repeat 12
  let time_point = readout[index]
  meas tran sample find v(vout) at=$&time_point
  let held[index] = sample
  let index = index + 1
end
let held_high = held[0,5]
let held_low = held[6,11]

* best-fit line and worst residual, of the fitted full scale
let slope_high = mean((charge_high - mean(charge_high)) * (held_high - mean(held_high))) / mean((charge_high - mean(charge_high))^2)
let offset_high = mean(held_high) - slope_high * mean(charge_high)
let inl_high = vecmax(abs(held_high - offset_high - slope_high * charge_high)) / (slope_high * 2.0) * 100
let slope_low = mean((charge_low - mean(charge_low)) * (held_low - mean(held_low))) / mean((charge_low - mean(charge_low))^2)
let offset_low = mean(held_low) - slope_low * mean(charge_low)
let inl_low = vecmax(abs(held_low - offset_low - slope_low * charge_low)) / (slope_low * 6.0) * 100

meas tran summing_low min v(xdut.summing) from=0.1u to=8.29u
meas tran reference find v(vbl) at=0.1u
let summing_dip_mv = (reference - summing_low) * 1000
echo "slope_high_vpc = $&slope_high"
echo "slope_low_vpc = $&slope_low"
echo "summing_dip_mv = $&summing_dip_mv"
echo "inl_high_pct = $&inl_high"
echo "inl_low_pct = $&inl_low"
.endc
.end
