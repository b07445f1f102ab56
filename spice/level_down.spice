.subckt level_down in out vdda vddd vss

* thick-oxide input stage on the core supply
XMinput_p inverted in vddd vddd sg13_hv_pmos w=1u l=0.4u $ release edge only, small load on the input
XMinput_n inverted in vss vss sg13_hv_nmos w=2u l=0.45u $ timing edge, full 3.3 V gate drive

* core output stage, into the pin driver and the sequencer bridge
XMoutput_p out inverted vddd vddd sg13_lv_pmos w=5u l=0.13u $ timing edge into the pin driver's 8x input, skewed to switch early
XMoutput_n out inverted vss vss sg13_lv_nmos w=0.8u l=0.13u

* wire estimates
Cwire_inverted inverted vss 2f

.ends level_down
