set top buffer_bias
source layout/devices.tcl

set fast {}
set packing 1

# pmos half of the source gate filter, in a well on the reference
# The two 400 um gates set the width of the cell, so every other row is
# packed to the same length.
row 0 up
group well source_reference
mos XMfilter p 0.3 400 1 {source_reference filter_gate source_gate}
mos XMfilter_bias p 0.5 3 1 {filter_gate filter_gate source_reference}
end_group
end_row

# nmos half, between the two wells
row 7
group substrate vss
mos XMfilter_n n 0.3 400 1 {source_reference filter_gate_n source_gate}
mos XMfilter_n_bias n 0.5 3 1 {filter_gate_n filter_gate_n source_reference}
end_group
end_row

# filter capacitor, facing the bias row across one channel
row 0 up
group well vdda
mos XCfilter p 280 25 14 {vdda source_gate vdda}
mos XMfilter_n_source p 0.5 40 1 {filter_gate_n pmos_bias vdda}
end_group
end_row

# start-up bypass, references, load bias, replica and servo
# The start-up devices stand alone at the left end, where no bias track
# passes on its way to the trunks, so the switching nets ready and start
# run beside none of the high-impedance nets.
row 22
mim XCstart 18 18 {start vss}
group substrate vss
mos XMstart_n n 0.5 40 1 {start ready vss}
mos XMfilter_bypass n 2 0.45 1 {source_reference start source_gate}
end_group
group well vdda
mos XMstart_p p 0.5 40 1 {start ready vdda}
mos XCpmos_bias p 60 20 3 {vdda pmos_bias vdda}
mos XCload_bias p 60 20 3 {vdda load_bias vdda}
mos XMsource_reference p 12 4 1 {source_reference source_reference reference_top}
mos XMpmos_diode p 6 1 1 {pmos_bias pmos_bias vdda}
mos XMload_bias p 6 1 1 {load_bias load_bias load_bias_top}
mos XMreplica_top_source p 3 1 1 {replica_top pmos_bias vdda}
mos XMreplica_source p 3 1 1 {replica_source pmos_bias vdda}
mos XMservo_diode p 8 4 1 {servo_mirror servo_mirror vdda}
mos XMservo_load p 8 4 1 {servo_out servo_mirror vdda}
end_group
group well replica_source
mos XMreplica_cg p 7.5 0.4 1 {replica_drain replica_gate replica_source}
end_group
group substrate vss
mos XMbias n 8 2 1 {ibias ibias vss}
mos XMpmos_reference n 8 2 1 {pmos_bias ibias vss}
mos XMsource_sink n 8 2 1 {source_reference ibias vss}
mos XMload_bias_sink n 8 2 1 {load_bias ibias vss}
mos XMreplica_follower_sink n 4 2 1 {replica_gate ibias vss}
mos XMservo_tail n 8 2 1 {servo_tail ibias vss}
mos XMservo_ref n 20 4 1 {servo_mirror vref servo_tail}
mos XMservo_in n 20 4 1 {servo_out replica_source servo_tail}
mos XMreplica_follower n 2 0.45 1 {vdda replica_top replica_gate}
mos XMreplica_diode n 2.7 1.35 1 {replica_drain replica_drain vss}
mos XMfilter_sink n 0.5 40 1 {filter_gate ibias vss}
res XRsource_reference 0.5 58 2 {vdda reference_top}
res XRload_bias 0.5 31 2 {vdda load_bias_top}
res XRreplica 1 84 3 {replica_top common}
end_group
mim XCservo 30 30 {servo_out vss}
end_row

finish {vref common ibias pmos_bias load_bias source_gate servo_out ready vdda vss}

write_top
