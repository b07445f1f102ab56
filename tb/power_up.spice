* whole channel from the supply ramps, shared by the start-up decks
* each deck sets release, drives rst_source, clear_source and clock_control and places its events

* the stated time from a release of rst_n until the channel reads right
.param settle=28.5u
.include sequencer_divided.spice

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

* clock from 0.1 us before the release, at 5 MHz until the start-up ends
* The clock starts late only to save run time, since the logic is held in reset until then.
* Each deck drives clock_control: 1 for 5 MHz, 2 for 100 MHz.
Xclock clk clock_control switched_clock
Rrst rst_source rst_n 50
Rclear clear_source clear 50
Vtrig trig_source 0 0
Rtrig trig_source trig 50
Vrange range_source 0 0
Rrange range_source range 50

* detector and loads
Xdetector in sipm_detector
Cadc vout 0 2p
Cdisc disc 0 20f
Cvalid valid 0 20f
Cbusy busy 0 20f
Cpileup pileup 0 20f

Xdut in vref vbl ith range clk rst_n trig clear disc valid busy pileup vout vdda vddd 0 channel
