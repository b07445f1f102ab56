drc off
snap internal
units microns

# Wiring plan. Devices sit in rows, each row in its own tie rings. Every
# terminal is strapped on metal3 over the device and dropped on metal4 to a
# channel of horizontal metal5 tracks under the row, or over it for a row
# facing up, one track a net. Two rows facing each other share a channel.
# Nets in more than one channel meet on metal4 trunks right of the rows.

set pitch 0.7
set trunk_pitch 0.8
set chan 0
set y 0.0
array set drops {}
set groups {}
set right 0.0

load $top -silent

proc fail {message} {
    puts stderr "$::top: $message"
    exit 1
}

proc fmt {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc via {n x y} {
    set x [fmt $x]
    set y [fmt $y]
    if {$n == 4} {
        # metal4 kept 0.2 wide, so drops can sit on a half finger pitch
        box values [fmt [expr {$x - 0.1}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$x + 0.1}]] [fmt [expr {$y + 0.1}]]
        paint via4
        rect m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        rect m5 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        return
    }
    box values [fmt [expr {$x - 0.1}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$x + 0.1}]] [fmt [expr {$y + 0.1}]]
    kit sg13g2::via${n}_draw
}

# the kit's helpers read the box in internal units
proc kit {args} {
    units internal
    {*}$args
    units microns
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc drop {x y net} {
    via 3 $x $y
    drop_low $x $y $net
}

# metal1 point up to a metal4 drop
proc tap {x y net} {
    via 1 $x $y
    pad m2 $x $y
    via 2 $x $y
    pad m3 $x $y
    drop $x $y $net
}

proc place {cell x y} {
    load $::top -silent
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]
}

proc generated {cell generator params} {
    global made
    if {![info exists made($cell)]} {
        load $cell -silent
        set p [sg13g2::${generator}_defaults]
        foreach {key value} $params { dict set p $key $value }
        box values 0 0 0 0
        sg13g2::${generator}_draw $p
        select top cell
        set made($cell) [box values]
    }
    return $cell
}

# rows and tie rings

proc row {ntracks {direction down}} {
    global y chan base cursor row_top pitch facing
    set facing $direction
    incr chan
    set tracks_top [expr {$y + 0.5 + $ntracks * $pitch}]
    set ::channel_top($chan) $tracks_top
    set ::capacity($chan) $ntracks
    set base [expr {$tracks_top + 1.9}]
    set cursor 2.0
    set row_top $base
}

proc group {kind net} {
    global cursor groups
    set groups [linsert $groups end [list $kind $net $cursor]]
    set cursor [expr {$cursor + 1.0}]
}

proc end_group {} {
    global cursor groups
    set last [lindex $groups end]
    set groups [lreplace $groups end end [concat $last [expr {$cursor + 0.2}]]]
    set cursor [expr {$cursor + 4.0}]
}

proc end_row {} {
    global groups base row_top y right
    foreach g $groups {
        lassign $g kind net x1 x2
        set y1 [expr {$base - 1.3}]
        set y2 [expr {$row_top + 1.3}]
        set params [dict merge $sg13g2::ruleset [dict create full_metal 1 rlcov 100 tbcov 100 diff_width 0.9]]
        if {$kind == "substrate"} {
            dict set params plus_diff_type hvpsd
            dict set params plus_contact_type hvpsc
            dict set params sub_type psub
        } else {
            dict set params plus_diff_type hvnsd
            dict set params plus_contact_type hvnsc
            dict set params sub_type nwell
            rect nwell [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.2}]
        }
        box values [fmt [expr {($x1 + $x2) / 2.0}]] [fmt [expr {($y1 + $y2) / 2.0}]] \
            [fmt [expr {($x1 + $x2) / 2.0}]] [fmt [expr {($y1 + $y2) / 2.0}]]
        kit sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
        tap [expr {$x1 + 0.6}] [expr {$::facing == "up" ? $y2 : $y1}] $net
        if {$x2 > $right} { set right $x2 }
    }
    set groups {}
    set y [expr {$row_top + 2.6}]
}

# transistors, given with the schematic's total width and finger count

proc mos {name kind w l nf nets {gap 0.8}} {
    global cursor base row_top
    set wf [expr {double($w) / $nf}]
    set thin [expr {$wf < 0.5}]
    set vias [expr {$thin ? {viadrn 0 viasrc 0} : {viadrn -45 viasrc +45}}]
    set cell [generated [string map {. p} "${kind}mos_${wf}_${l}_${nf}"] sg13_hv_${kind}mos \
        [concat [list w $wf l $l nf $nf conn_gates 1 viagate 0 doports 0] $vias]]
    set dx [expr {$l + 0.38}]
    set hx [expr {$nf * $dx / 2.0 + 0.15}]
    set hy [expr {$wf / 2.0 + 0.37}]
    set short [expr {$nf == 1 && $dx < 0.83}]

    # the outer drops of such a device, first in its ring, would meet the
    # ring's own tap
    if {($thin || $short) && [llength $::groups] > 0 && $cursor < [lindex $::groups end 2] + 1.5} {
        set cursor [expr {$cursor + 0.6}]
    }
    set cx [expr {$cursor + $hx}]
    set cy [expr {$base + $hy}]
    place $cell $cx $cy
    identify $name
    set cursor [expr {$cx + $hx + $gap}]
    if {$cy + $hy > $row_top} { set row_top [expr {$cy + $hy}] }

    lassign $nets drain gate source
    set x0 [expr {$cx - $nf * $dx / 2.0}]
    set dlist {}
    set slist {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} { lappend dlist [expr {$x0 + $k * $dx}] } else { lappend slist [expr {$x0 + $k * $dx}] }
    }

    # A finger under 0.5 um leaves no room for a via between the gate
    # contacts, so both ends of such a device are brought out sideways on
    # metal1 first.
    if {$thin} {
        if {$nf != 1} { fail "$name needs one finger" }
        set x1 [expr {$x0 + $dx}]
        set dlist [list [expr {$x0 - 0.45}]]
        set slist [list [expr {$x1 + 0.45}]]
        rect m1 [expr {$x0 - 0.595}] [expr {$cy - 0.105}] $x0 [expr {$cy + 0.105}]
        rect m1 $x1 [expr {$cy - 0.105}] [expr {$x1 + 0.595}] [expr {$cy + 0.105}]
        foreach x [concat $dlist $slist] {
            box values [fmt [expr {$x - 0.1}]] [fmt [expr {$cy - 0.1}]] [fmt [expr {$x + 0.1}]] [fmt [expr {$cy + 0.1}]]
            paint via1
        }
    }

    # a single short finger puts its gate drop too near the others, so those
    # leave the strap further out
    set drain_drop ""
    set source_drop ""
    if {$short} {
        set drain_drop [expr {[lindex $dlist 0] - 0.2}]
        set source_drop [expr {[lindex $slist 0] + 0.2}]
    }

    if {$wf >= 1.6} {
        set yd [expr {$cy + $wf / 4.0}]
        set ys [expr {$cy - $wf / 4.0}]
    } else {
        set yd $cy
        set ys $cy
    }
    strap $dlist $yd $drain $drain_drop
    strap $slist $ys $source $source_drop
    if {$wf < 1.6} {
        foreach x [concat $dlist $slist] { rect m2 [expr {$x - 0.1}] [expr {$cy - 0.4}] [expr {$x + 0.1}] [expr {$cy + 0.4}] }
    }

    # gate, from the poly contacts on the channel's side to a via stack
    set finger [expr {$nf >= 3 ? 2 : 0}]
    set xg [expr {$x0 + $finger * $dx + $dx / 2.0}]
    set side [expr {$::facing == "up" ? 1 : -1}]
    set yg [expr {$cy + $side * ($wf / 2.0 + 0.22)}]
    rect m1 [expr {$xg - 0.15}] $yg [expr {$xg + 0.15}] [expr {$yg + $side * 0.75}]
    tap $xg [expr {$yg + $side * 0.55}] $gate
}

proc strap {xs y net {xdrop ""}} {
    foreach x $xs { via 2 $x $y }
    if {$xdrop == ""} { set xdrop [lindex $xs 0] }
    set x1 [expr {min([lindex $xs 0], $xdrop) - 0.2}]
    set x2 [expr {max([lindex $xs end], $xdrop) + 0.2}]
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    drop $xdrop $y $net
}

proc res_tap {x y net} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    tap $x $y $net
}

# rppd in straight vertical segments joined in series on metal1

proc res {name w l nseg nets {gap 1.0}} {
    global cursor base row_top
    set ls [expr {double($l) / $nseg}]
    global made
    set cell [generated [string map {. p} "rppd_${w}_${ls}"] rppd \
        [list w $w l $ls bar 0 guard 0 vias 0 doports 0]]
    lassign $made($cell) x1 y1 hx hy
    set end [expr {$ls / 2.0 + 0.28}]
    set cy [expr {$base + $hy}]
    if {$cy + $hy > $row_top} { set row_top [expr {$cy + $hy}] }
    set xs {}
    for {set i 0} {$i < $nseg} {incr i} {
        set cx [expr {$cursor + $hx}]
        place $cell $cx $cy
        identify ${name}_$i
        lappend xs $cx
        set cursor [expr {$cx + $hx + $gap}]
    }
    set cursor [expr {$cursor + 0.6}]
    for {set i 0} {$i < $nseg - 1} {incr i} {
        set ye [expr {$i % 2 == 0 ? $cy - $end : $cy + $end}]
        rect m1 [expr {[lindex $xs $i] - 0.15}] [expr {$ye - 0.15}] [expr {[lindex $xs [expr {$i + 1}]] + 0.15}] [expr {$ye + 0.15}]
    }
    lassign $nets top bottom
    if {$nseg == 1} {
        set offset [expr {$w / 2.0 - 0.25}]
        res_tap [expr {$cx - $offset}] [expr {$cy + $end}] $top
        res_tap [expr {$cx + $offset}] [expr {$cy - $end}] $bottom
    } else {
        res_tap [lindex $xs 0] [expr {$cy + $end}] $top
        set ylast [expr {$nseg % 2 == 0 ? $cy + $end : $cy - $end}]
        res_tap [lindex $xs end] $ylast $bottom
    }
}

# cap_cmim, top plate brought out on TopMetal1 to the right

proc mim {name w l nets} {
    global cursor base row_top
    global made
    set cell [generated [string map {. p} "cmim_${w}_${l}"] cap_cmim [list w $w l $l doports 0]]
    lassign $made($cell) x1 y1 hx hy
    set cx [expr {$cursor + $hx}]
    set cy [expr {$base + $hy}]
    place $cell $cx $cy
    identify $name
    if {$cy + $hy > $row_top} { set row_top [expr {$cy + $hy}] }
    lassign $nets top bottom
    set xt [expr {$cx + $hx + 1.6}]
    rect m6 [expr {$cx + $w / 4.0}] [expr {$cy - 1.0}] [expr {$xt + 1.0}] [expr {$cy + 1.0}]
    rect m5 [expr {$xt - 0.6}] [expr {$cy - 0.6}] [expr {$xt + 0.6}] [expr {$cy + 0.6}]
    box values [fmt [expr {$xt - 0.31}]] [fmt [expr {$cy - 0.31}]] [fmt [expr {$xt + 0.31}]] [fmt [expr {$cy + 0.31}]]
    kit sg13g2::via5_draw
    via 4 $xt $cy
    drop_low $xt $cy $top
    set xb [expr {$cx - $hx + 0.4}]
    set yb [expr {$cy - $hy + 0.4}]
    via 4 $xb $yb
    drop_low $xb $yb $bottom
    set cursor [expr {$xt + 2.0}]
}

# a drop that starts on metal4 already
proc drop_low {x y net} {
    global drops chan facing
    lappend drops([expr {$facing == "up" ? $chan + 1 : $chan}]) [list $net $x $y]
}

# channels and trunks

proc finish {ports} {
    global drops chan channel_top capacity pitch trunk_pitch right
    set spans {}
    for {set c 1} {$c <= $chan} {incr c} {
        if {![info exists drops($c)]} continue

        set joints {}

        # tracks of the row above on top, those of the row below under them,
        # with the fast nets nearest their row
        set middle [expr {$channel_top($c) - $capacity($c) * $pitch / 2.0}]
        set keys {}
        foreach part {above below} {
            set nets {}
            foreach d $drops($c) {
                lassign $d net x yd
                if {($yd > $middle) != ($part == "above")} continue
                if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
            }
            set first {}
            foreach net $::fast { if {[lsearch -exact $nets $net] >= 0} { lappend first $net } }
            foreach net $nets { if {[lsearch -exact $first $net] < 0} { lappend first $net } }
            if {$part == "below"} { set first [lreverse $first] }
            foreach net $first { lappend keys [list $net $part] }
        }
        foreach key $keys {
            lassign $key net part
            set xs {}
            foreach d $drops($c) {
                lassign $d n x yd
                if {$n != $net || ($yd > $middle) != ($part == "above")} continue
                lappend xs $x
            }
            set xs [lsort -real $xs]
            set span([llength $spans]) [list [lindex $xs 0] [lindex $xs end]]
            set slot($net,$part,$c) [llength $spans]
            lappend spans [list $net $c $part]
        }
        set channel_keys($c) $keys

        # a net on both sides is joined across the channel where no drop passes
        foreach key $keys {
            lassign $key net part
            if {$part != "above" || ![info exists slot($net,below,$c)]} continue
            set xs {}
            foreach d $drops($c) { if {[lindex $d 0] == $net} { lappend xs [lindex $d 1] } }
            set xs [lsort -real $xs]
            set centre [expr {round(([lindex $xs 0] + [lindex $xs end]) * 10.0) / 20.0}]
            set best ""
            set taken {}
            foreach d $drops($c) { lappend taken [lindex $d 1] }
            foreach x $joints { lappend taken $x }
            for {set step 0} {$step < 4000} {incr step} {
                set x [expr {$centre + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
                set free 1
                foreach other $taken {
                    if {abs($other - $x) < 0.55} { set free 0; break }
                }
                if {$free} { set best $x; break }
            }
            if {$best == ""} { fail "channel $c has no free column to join $net" }
            lappend joints $best
            set joint($net,$c) $best
            foreach part {above below} {
                lassign $span($slot($net,$part,$c)) x1 x2
                set span($slot($net,$part,$c)) [list [expr {min($x1, $best)}] [expr {max($x2, $best)}]]
            }
        }
    }

    # trunks for nets met in more than one channel, right of every drop
    foreach c [array names drops] {
        foreach d $drops($c) { if {[lindex $d 1] > $right} { set right [lindex $d 1] } }
    }
    set multi {}
    foreach s $spans {
        set net [lindex $s 0]
        set channels {}
        foreach t $spans { if {[lindex $t 0] == $net && [lsearch $channels [lindex $t 1]] < 0} { lappend channels [lindex $t 1] } }
        if {[llength $channels] > 1 && [lsearch -exact $multi $net] < 0} { lappend multi $net }
    }
    set j 0
    foreach net $multi {
        set trunk($net) [expr {$right + 2.0 + $j * $trunk_pitch}]
        incr j
    }
    set seen {}
    set k 0
    foreach s $spans {
        lassign $s net c part
        lassign $span($k) x1 x2
        if {[info exists trunk($net)] && [lsearch $seen "$net $c"] < 0} {
            set x1 [expr {min($x1, $trunk($net))}]
            set x2 [expr {max($x2, $trunk($net))}]
            set trunk_key($net,$c) $k
        }
        lappend seen "$net $c"
        if {$x2 < $x1 + 1.0} { set x2 [expr {$x1 + 1.0}] }
        set span($k) [list $x1 $x2]
        incr k
    }

    # Tracks are given in order, one a net, or with packing on, each net
    # takes the first track whose nets end at least 1 um before it starts.
    set packing [expr {[info exists ::packing] && $::packing}]
    for {set c 1} {$c <= $chan} {incr c} {
        if {![info exists channel_keys($c)]} continue
        set keys $channel_keys($c)
        foreach part {above below} {
            set order {}
            foreach key $keys { if {[lindex $key 1] == $part} { lappend order [lindex $key 0] } }
            if {$part == "below"} { set order [lreverse $order] }
            set used($part) {}
            foreach net $order {
                set k $slot($net,$part,$c)
                lassign $span($k) x1 x2
                set track 0
                if {$packing} {
                    while {$track < [llength $used($part)]} {
                        set free 1
                        foreach interval [lindex $used($part) $track] {
                            lassign $interval u1 u2
                            if {$x1 < $u2 + 1.0 && $u1 < $x2 + 1.0} { set free 0; break }
                        }
                        if {$free} break
                        incr track
                    }
                } else {
                    set track [llength $used($part)]
                }
                if {$track == [llength $used($part)]} { lappend used($part) {} }
                lset used($part) $track [concat [lindex $used($part) $track] [list [list $x1 $x2]]]
                set track_of($k) $track
            }
        }
        set above [llength $used(above)]
        set below [llength $used(below)]
        if {$above + $below > $capacity($c)} { fail "channel $c needs [expr {$above + $below}] tracks" }
        foreach key $keys {
            lassign $key net part
            set k $slot($net,$part,$c)
            set i [expr {$part == "above" ? $track_of($k) : $above + $below - 1 - $track_of($k)}]
            set level($k) [expr {$channel_top($c) - 0.3 - $i * $pitch}]
        }
    }

    # drops, joints and trunks
    set k 0
    foreach s $spans {
        lassign $s net c part
        set yt $level($k)
        set middle [expr {$channel_top($c) - $capacity($c) * $pitch / 2.0}]
        foreach d $drops($c) {
            lassign $d n x yd
            if {$n != $net || ($yd > $middle) != ($part == "above")} continue
            rect m4 [expr {$x - 0.1}] [expr {min($yd, $yt - 0.145)}] [expr {$x + 0.1}] [expr {max($yd, $yt + 0.145)}]
            via 4 $x $yt
        }
        if {$part == "above" && [info exists joint($net,$c)]} {
            set best $joint($net,$c)
            set ylow $level($slot($net,below,$c))
            rect m4 [expr {$best - 0.15}] [expr {$ylow - 0.2}] [expr {$best + 0.15}] [expr {$yt + 0.2}]
            via 4 $best $ylow
            via 4 $best $yt
        }
        incr k
    }
    foreach net $multi {
        set xt $trunk($net)
        set ys {}
        for {set c 1} {$c <= $chan} {incr c} {
            if {![info exists trunk_key($net,$c)]} continue
            set yt $level($trunk_key($net,$c))
            lappend ys $yt
            via 4 $xt $yt
        }
        set ys [lsort -real $ys]
        rect m4 [expr {$xt - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$xt + 0.15}] [expr {[lindex $ys end] + 0.2}]
    }
    set k 0
    foreach s $spans {
        lassign $s net c part
        lassign $span($k) x1 x2
        set yt $level($k)
        rect m5 [expr {$x1 - 0.2}] [expr {$yt - 0.15}] [expr {$x2 + 0.2}] [expr {$yt + 0.15}]
        set label_x($net) [expr {$x1 - 0.15}]
        set label_y($net) $yt
        incr k
    }
    foreach net $ports {
        if {![info exists label_x($net)]} { fail "port $net has no wire" }
        box values [fmt $label_x($net)] [fmt $label_y($net)] [fmt $label_x($net)] [fmt $label_y($net)]
        label $net c m5
    }

    # Inner nets are named only for the project's own extraction, which
    # labels them on a copy, so the GDS keeps its ports alone.
    file mkdir build/layout
    set names [open build/layout/${::top}_nets.tcl w]
    foreach net [lsort [array names label_x]] {
        if {[lsearch -exact $ports $net] >= 0} continue
        puts $names "box values [fmt $label_x($net)] [fmt $label_y($net)] [fmt $label_x($net)] [fmt $label_y($net)]"
        puts $names "label $net c m5"
    }
    close $names
}

# one of several equal parts of a device, for devices longer than a row
proc mos_part {name kind size nets part parts} {
    lassign $size w l nf
    set fingers [expr {$nf / $parts}]
    mos ${name}_$part $kind [expr {double($w) * $fingers / $nf}] $l $fingers $nets
}


proc write_top {} {
    global top
    select top cell
    set bbox [box values]
    puts "$top [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
    file mkdir build/layout
    gds write build/layout/${top}_magic.gds
    quit -noprompt
}
