* whole-channel surroundings shared by the channel-level decks
* each deck drives ith_source, trig_source, clear_source and range_source

.include sequencer_settled.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* module side
Xreferences vref vbl module_references
Rthreshold ith_source ith 1k
Rthreshold_output ith_source 0 10meg
Cthreshold ith 0 1p

* readout pins through 50 ohm
Xclock clk bench_clock first=13.2n
* rst_n is high in the operating point, so the channel starts settled out of its start-up
* state, and falls at 1 ns so that the co-simulated logic sees the edge that resets it.
Vrst rst_source 0 pwl(0 {vddd} 1n {vddd} 1.2n 0 50n 0 50.2n {vddd})
Rrst rst_source rst_n 50
Rtrig trig_source trig 50
Rclear clear_source clear 50
Rrange range_source range 50

* detector and loads
Xdetector in sipm_detector
Cadc vout 0 2p
Cdisc disc 0 20f
Cvalid valid 0 20f
Cbusy busy 0 20f
Cpileup pileup 0 20f

Xdut in vref vbl ith range clk rst_n trig clear disc valid busy pileup vout vdda vddd 0 channel
