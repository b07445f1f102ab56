set top input_buffer
source layout/devices.tcl

set fast {mirror_gate copy_drain diode_drain discriminator_out integrator_out load_in amplifier_out cg_gate}

# mirror diode, copies and their cascodes
# Units in a row, mirrored about the centre integrator unit, with a dummy at
# each end. The integrator copy runs in three strings of three, whose top
# units sit at the centre and at both ends, so the output wire is symmetric.
row 0 up
group substrate vss
set half {c d i c d i c d i c d i c d}
set order [concat $half i [lreverse $half]]
array set count {c 0 d 0 i 0}
set strings {
    {integrator_out copy_upper1} {copy_upper1 copy_lower1} {copy_lower1 vss}
    {integrator_out copy_upper2} {copy_upper2 copy_lower2} {copy_lower2 vss}
    {integrator_out copy_upper3} {copy_upper3 copy_lower3} {copy_lower3 vss}
}
set integrator_units {1 2 3 6 4 5 9 8 7}
mos XMdummy_left n 8 1 1 {vss vss vss}
foreach unit $order {
    set k [incr count($unit)]
    switch $unit {
        d { mos XMdiode$k n 8 1 1 {diode_drain mirror_gate vss} }
        c { mos XMcopy$k n 7.2 0.9 1 {copy_drain mirror_gate vss} }
        i {
            set index [lindex $integrator_units [expr {$k - 1}]]
            lassign [lindex $strings [expr {$index - 1}]] drain source
            mos XMintegrator_copy$index n 7.6 1 1 [list $drain mirror_gate $source]
        }
    }
}
mos XMdummy_right n 8 1 1 {vss vss vss} 2.0
mos XMcascode n 100 0.45 10 {mirror_gate cascode_gate diode_drain}
mos XMcopy_cascode n 10 0.45 2 {discriminator_out copy_cascode_gate copy_drain}
mos XMcopy_reference n 0.5 0.45 1 {copy_cascode_gate copy_cascode_gate copy_foot}
end_group
end_row

# common gate and the pmos of the drain regulation, each well on its own net
row 32
group well in
mos XMcg p 300 0.4 30 {mirror_gate cg_gate in}
end_group
group well sense_diode
mos XMsense_diode p 16 4 1 {vss diode_drain sense_diode}
end_group
group well sense_output
mos XMsense_output p 8 2 1 {vss integrator_out sense_output}
end_group
group well common
mos XMcommon_follower p 20 0.45 2 {vss follower_gate common}
end_group
group well vdda
mos XMsense_diode_source p 12 4 1 {sense_diode pmos_bias vdda}
mos XMsense_output_source p 12 4 1 {sense_output pmos_bias vdda}
mos XMregulation_load p 3 1 1 {drain_amplifier_out regulation_mirror vdda}
mos XMregulation_mirror p 3 1 1 {regulation_mirror regulation_mirror vdda}
mos XMcopy_reference_source p 3 1 1 {copy_cascode_gate pmos_bias vdda}
mos XMcascode_bias_source p 6 1 1 {cascode_bias pmos_bias vdda}
end_group
end_row

# input source in two rows, with the bias resistors and the regulation capacitor
set source {240 4 24}
row 10
group well vdda
mos_part XMsource p $source {in source_gate source_top} 1 2
end_group
group substrate vss
res XRsource 4 23 1 {vdda source_top}
res XRcascode_bias 0.5 76 4 {cascode_bias common}
res XRcopy_foot 0.5 200 8 {copy_foot vss}
end_group
mim XCregulation 18 18 {drain_amplifier_out vss}
end_row

row 0 up
group well vdda
mos_part XMsource p $source {in source_gate source_top} 2 2
end_group
end_row

# regulation pair as a cross-coupled quad over two rows placed back to back
# Each half row holds one device's larger part and the other's smaller part,
# so both centroids fall on the same column.
set pair {150 0.45 15}
proc pair_half {first second} {
    global pair
    lassign $pair w l nf
    set major [expr {($nf + 1) / 2}]
    set minor [expr {$nf - $major}]
    set wf [expr {double($w) / $nf}]
    mos [lindex $first 0]_$major n [expr {$wf * $major}] $l $major [lindex $first 1]
    mos [lindex $second 0]_$minor n [expr {$wf * $minor}] $l $minor [lindex $second 1]
}

# first half of the pair, amplifier tail, shifter and drain regulation amplifier
row 24
group substrate vss
pair_half {XMin {drain_in in tail}} {XMref {drain_ref vref tail}}
mos XMtail n 240 2 30 {tail ibias vss}
mos XMregulation_tail n 4 2 1 {regulation_tail ibias vss}
mos XMregulation_diode n 10 1 1 {drain_amplifier_out sense_diode regulation_tail}
mos XMregulation_output n 10 1 1 {regulation_mirror sense_output regulation_tail}
mos XMshifter n 4 1 1 {vdda shifter_gate follower_gate}
mos XMshifter_sink n 4 2 1 {follower_gate ibias vss}
end_group
end_row

# second half of the pair, cascodes and follower, facing the loads across one
# channel, which keeps the amplifier output node short
row 0 up
group substrate vss
pair_half {XMref {drain_ref vref tail}} {XMin {drain_in in tail}}
mos XMin_cascode n 20 0.45 2 {load_in cascode_bias drain_in}
mos XMref_cascode n 20 0.45 2 {load_ref cascode_bias drain_ref}
mos XMfollower n 60 0.45 6 {vdda load_in amplifier_out}
mos XMfollower_sink n 120 2 15 {amplifier_out ibias vss}
end_group
end_row

row 22
group well vdda
mos XMload_in p 96 1 8 {load_in load_bias load_in_top}
mos XMload_ref p 96 1 8 {load_ref load_bias load_ref_top}
end_group
group substrate vss
res XRload_in_top 6 22.3 1 {vdda load_in_top}
res XRload_in 1 42 2 {load_in common}
res XRload_ref 1 42 2 {load_ref common}
res XRload_ref_top 6 22.3 1 {vdda load_ref_top}
end_group
end_row

finish {in vref integrator_out discriminator_out amplifier_out cg_gate drain_amplifier_out
    cascode_gate shifter_gate common ibias pmos_bias load_bias source_gate vdda vss}

write_top
