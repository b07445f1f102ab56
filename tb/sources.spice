* bench sources shared by the decks

* detector capacitance of the sipm
.subckt sipm_detector anode
Cdetector anode 0 30p
.ends sipm_detector

* one scintillation pulse: 1 ns rise, 40 ns decay, charge into the anode
.subckt sipm_pulse anode charge=1p start=100n
Bpulse 0 anode I = {charge}/39n * (exp(-max(time-{start},0)/40n) - exp(-max(time-{start},0)/1n))
Vmark mark 0 pwl(0 0 {start} 0 {start+10p} 1)
Rmark mark 0 1meg
.ends sipm_pulse

* module references through their output impedance
.subckt module_references vref vbl reference=1.8
Vref_source vref_source 0 {reference}
Rref vref_source vref 1k
Cref vref 0 10p
Vbl_source vbl_source 0 0.3
Rbl vbl_source vbl 1k
Cbl vbl 0 10p
.ends module_references

* threshold current drawn out of the pin by the module
.subckt threshold_sink ith current=10u
Ith ith 0 {current}
Rith ith 0 10meg
Cith ith 0 1p
.ends threshold_sink

* 100 MHz clock through 50 ohm, rising in 0.1 ns at {first} and every 10 ns after
* A square code model's corners are temporary breakpoints, which keep the time step, where a
* pulse source's corners cut it to a tenth, and the slow fall lets the step grow between
* rising edges, since the sequencer uses rising edges only. The gain deck at tt took 4,493
* time points, against 8,198 with a pulse clock of 0.5 ns edges. The model's first rising
* edge comes 9.7 ns after its control steps up.
.subckt bench_clock clk first=13.2n
Vstart start 0 pwl(0 0 {first-9.7n-1p} 0 {first-9.7n} 1)
Aclock start source clock_wave
.model clock_wave square(cntl_array=[0 1] freq_array=[1 100meg] out_low=0 out_high={vddd}
+ duty_cycle=0.03 rise_time=0.1n fall_time=9.6n)
Rclk source clk 50
.ends bench_clock

* the same clock at 5 MHz while control is at 1 and at 100 MHz while it is at 2
.subckt switched_clock clk control
Aclock control source clock_wave
.model clock_wave square(cntl_array=[0 1 2] freq_array=[1 5meg 100meg] out_low=0 out_high={vddd}
+ duty_cycle=0.03 rise_time=0.1n fall_time=9.6n)
Rclk source clk 50
.ends switched_clock
