# Nipe DFE core rx_dfe, drawn from the kit's device generators
# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/rx_dfe.tcl <gds out>

# Magic ends with status 0 after a script error, so the old GDS is removed
# first and make finds none.
set dfe_out [lindex $argv end]
file delete -force $dfe_out
set blocks [file join [file dirname [file dirname [file normalize [info script]]]] blocks]

# Device sizes come from the schematics, so that a resize is a change there
# alone: subckt -> device -> {model w l nf}
proc read_sizes {paths} {
    set sizes [dict create]
    foreach path $paths {
        set file [open $path]
        set lines {}
        foreach line [split [read $file] \n] {
            set line [string trim [lindex [split $line "\$"] 0]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+" && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $file

        set subckt ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} { set subckt [lindex $words 1] ; continue }
            if {$first eq ".ends"} { set subckt "" ; continue }
            if {$subckt eq "" || [string index $first 0] ne "x"} continue
            set model ""
            set params [dict create nf 1]
            foreach word [lrange $words 1 end] {
                if {[string match sky130_fd_pr__* $word]} {
                    set model $word
                } elseif {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                }
            }
            if {$model eq ""} continue
            dict set sizes $subckt [lindex $words 0] \
                [list $model [dict get $params w] [dict get $params l] [dict get $params nf]]
        }
    }
    return $sizes
}
set sizes [read_sizes [list [file join $blocks rx_dfe.spice] [file join $blocks rx_slicer.spice]]]

# row entry for the schematic device subckt/device: {label kind w l nf d g s},
# or {label res w l a b} for a resistor
proc dev {label ref args} {
    lassign [split $ref /] subckt name
    lassign [dict get $::sizes $subckt $name] model w l nf
    set kind [dict get {
        sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__nfet_01v8_lvt lvt
        sky130_fd_pr__pfet_01v8 pfet sky130_fd_pr__pfet_01v8_lvt plvt
        sky130_fd_pr__res_high_po res
    } $model]
    if {$kind eq "res"} { return [list $label res $w $l {*}$args] }
    return [list $label $kind $w $l $nf {*}$args]
}

# the same, split into pieces of at most limit fingers with a ring each
proc pieces {label ref limit args} {
    lassign [dev $label $ref {*}$args] label kind w l nf
    set count [expr {($nf + $limit - 1) / $limit}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set n [expr {($nf - $k + $count - 1) / $count}]
        lappend result [list $label$k $kind [expr {$w * $n / double($nf)}] $l $n {*}$args]
    }
    return $result
}
proc is_pmos {kind} { return [expr {$kind in {pfet plvt}}] }
proc model_of {kind} {
    return [dict get {nfet sky130_fd_pr__nfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt
        pfet sky130_fd_pr__pfet_01v8 plvt sky130_fd_pr__pfet_01v8_lvt} $kind]
}

# grid and paint
proc snapped {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return "[format %.3f [snapped $v]]um" }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# The centre is snapped first: a contact centred on a 2.5 nm point could
# otherwise round to 5 nm under its size and get no cut in the GDS.
proc centred {layer x y w h} {
    set x [snapped $x]
    set y [snapped $y]
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# contacts; dir says which way the lower metal runs (v or h)
proc mcon_at {x y} {
    centred mcon $x $y 0.17 0.17
    centred li $x $y 0.17 0.17
    centred m1 $x $y 0.23 0.29
}
proc via1_at {x y {m1dir v} {m2dir v}} {
    centred via1 $x $y 0.26 0.26
    if {$m1dir eq "v"} { centred m1 $x $y 0.26 0.36 } else { centred m1 $x $y 0.36 0.26 }
    if {$m2dir eq "v"} { centred m2 $x $y 0.26 0.36 } else { centred m2 $x $y 0.36 0.26 }
}
proc via2_at {x y {m2dir v}} {
    centred via2 $x $y 0.28 0.28
    if {$m2dir eq "v"} { centred m2 $x $y 0.28 0.38 } else { centred m2 $x $y 0.38 0.28 }
    centred m3 $x $y 0.38 0.33
}
proc via3_at {x y} {
    centred via3 $x $y 0.32 0.32
    centred m3 $x $y 0.42 0.32
    centred m4 $x $y 0.33 0.33
}
proc stack13 {x y} {
    via1_at $x $y h v
    via2_at $x $y
}

# one generator device with its ring's lower-left centreline corner at x y;
# returns the ring's centreline box
proc place_device {name type params x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set ox [expr {$x - $llx * 0.005}]
    set oy [expr {$y - $lly * 0.005}]
    set gx [expr {($urx - $llx) * 0.005 - 2 * $ox}]
    set gy [expr {($ury - $lly) * 0.005 - 2 * $oy}]
    return [list $x $y [expr {$x + $gx}] [expr {$y + $gy}]]
}
proc move_device {name dy} {
    select cell $name
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
}

# one generator device without a ring, its left edge at x and centred on
# y = 0; returns its left edge, half height and right edge
proc place_bare {name type params x} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    lassign [box values] llx lly urx ury
    set dx [expr {[snapped $x] - $llx * 0.005}]
    set dy [expr {-($lly + $ury) * 0.0025}]
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
    set x [snapped $x]
    return [list $x [expr {($ury - $lly) * 0.0025}] [expr {$x + ($urx - $llx) * 0.005}]]
}

# substrate ring of the kit's generator round several devices, on its centreline box
proc shared_ring {x1 y1 x2 y2} {
    set params [dict merge $sky130::ruleset {
        plus_diff_type psd plus_contact_type psc sub_type psub
        full_metal 0 diff_tap_space 0.13
    }]
    box values [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
        [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    tech unlock *
    sky130::guard_ring [snapped [expr {$x2 - $x1}]] [snapped [expr {$y2 - $y1}]] $params
    tech revert

    # the ring procedure marks the row cell with a fixed bounding box of its own
    property FIXED_BBOX ""
}

# Row cell. Every device sits in a guard ring kept on li, so that met1 tracks
# may cross it; a group {ring dev dev ...} shares one. Sources and drains go
# up on met2 to met1 tracks above the row, gates down to tracks below it, and
# a net found on both sides is joined by a met2 jumper at the row's far end.
# Each device is {name kind w l nf d g s} with w the total width
# (kind nfet, lvt, pfet or plvt), or {name res w l a b} for a high-resistance
# poly resistor with terminal a up and b down. Spines gives the x of every
# spine of the row's side, and the devices begin at start. Returns a dict with
# the cell's bounds, the right-hand pins and every track. A track in fixed
# keeps the tracks either side of it empty along its span, unless its number
# is written =n, which only pins the net to track n. Align top puts every
# ring's top at the tallest one's.
proc draw_row {cell devices spines start pins {fixed {}} {align centre}} {
    cellname create $cell
    load $cell
    select top cell

    # expand short devices of more than two fingers into single fingers;
    # a group {ring dev dev ...} shares one guard ring
    set list {}
    set members {}
    foreach entry $devices {
        if {[lindex $entry 0] eq "ring"} {
            set group [lrange $entry 1 end]
            set roles [lrepeat [llength $group] inner]
            lset roles 0 first
            lset roles end [expr {[llength $group] == 1 ? "solo" : "last"}]
        } else {
            set group [list $entry]
            set roles {solo}
        }
        foreach dev $group role $roles {
            lassign $dev name kind w l nf
            if {$kind ne "res" && $nf > 2 && $l < 0.26} {
                for {set k 0} {$k < $nf} {incr k} {
                    lset dev 0 ${name}_$k
                    lset dev 2 [expr {$w / double($nf)}]
                    lset dev 4 1
                    lappend list $dev
                    lappend members solo
                }
            } else {
                lappend list $dev
                lappend members $role
            }
        }
    }

    # nets on each side
    set upper {}
    set lower {}
    foreach dev $list {
        set kind [lindex $dev 1]
        if {$kind eq "res"} {
            lappend upper [lindex $dev 4] vss
            lappend lower [lindex $dev 5]
        } else {
            lassign $dev name kind w l nf d g s
            lappend upper $d $s [expr {[is_pmos $kind] ? "vdd" : "vss"}]
            lappend lower $g
        }
    }
    set upper [lsort -unique $upper]
    set lower [lsort -unique $lower]
    set spines [dict filter $spines script {net sx} {expr {$net in $upper || $net in $lower}}]
    set jumpers {}
    foreach net $upper {
        if {$net in $lower && ![dict exists $spines $net]} { lappend jumpers $net }
    }
    set x $start

    # place the devices centred on y = 0; a unit is a device with its own
    # ring or a group that shares one
    set placed {}
    set units {}
    set cells {}
    set previous ""
    set index 0
    foreach dev $list member $members {
        set name d$index
        incr index
        set kind [lindex $dev 1]
        set well [expr {[is_pmos $kind] ? "p" : "n"}]
        if {$previous ne "" && $member in {solo first}} {
            set x [expr {$x + ($previous eq $well ? 0.6 : 1.0)}]
        }
        if {$kind eq "res"} {
            lassign $dev label kind w l a b
            set type [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format %.2f $w]]]
            set params [list l $l full_metal 0]
        } else {
            lassign $dev label kind w l nf d g s
            set type [model_of $kind]
            set wf [expr {$w / double($nf)}]
            set params [list w [snapped $wf] l $l nf $nf guard 1 full_metal 0]
        }
        lappend cells $name

        if {$member eq "solo"} {
            lassign [place_device $name $type $params $x 0] rx1 ry1 rx2 ry2
            set dy [expr {-($ry1 + $ry2) / 2.0}]
            move_device $name $dy
            set ry1 [expr {$ry1 + $dy}]
            set ry2 [expr {$ry2 + $dy}]
            set cx [expr {($rx1 + $rx2) / 2.0}]
            set gate_edge [expr {round($rx2 * 100.0) / 100.0}]
        } else {
            # A device of a shared ring is drawn bare and the ring is drawn
            # round the group once the row is placed.
            if {$member eq "first"} {
                set group_left $x
                set group_half 0.0
                set x [expr {$x + 0.45}]
            }
            lassign [place_bare $name $type [lreplace $params 7 7 0] $x] bx1 half bx2
            set cx [expr {($bx1 + $bx2) / 2.0}]
            set group_half [expr {max($group_half, $half)}]
            set gate_edge [expr {round(($bx2 + 0.3) * 100.0) / 100.0}]
            set split [expr {$kind ne "res" && [lindex $dev 4] == 2 && [lindex $dev 3] < 0.26}]
            set x [expr {$bx2 + ($split ? 0.6 : 0.35)}]
        }
        lappend placed [list $dev $cx $gate_edge [llength $units]]
        if {$member eq "last"} {
            set rx1 $group_left
            set rx2 [expr {$bx2 + 0.45}]
            set ry2 [expr {$group_half + 0.45}]
            set ry1 [expr {-$ry2}]
        }
        if {$member in {solo last}} {
            lappend units [list $cells $rx1 $ry1 $rx2 $ry2 [expr {$member eq "last"}] $kind]
            set cells {}
            set previous $well
            set x $rx2
        }
    }

    # Rings at their heights: centred, or in a row aligned at the top, with
    # every ring's top at the tallest one's, so that the strips of the short
    # devices reach the tracks above on short stubs.
    set ring_top -1e9
    foreach unit $units { set ring_top [expr {max($ring_top, [lindex $unit 4])}] }
    set ring_bottom 1e9
    set shifts {}
    set previous ""
    set terms {}
    foreach unit $units {
        lassign $unit names rx1 ry1 rx2 ry2 shared kind
        set dy [expr {$align eq "top" ? [snapped [expr {$ring_top - $ry2}]] : 0.0}]
        lappend shifts $dy
        if {$dy != 0.0} {
            foreach name $names { move_device $name $dy }
        }
        set ry1 [expr {$ry1 + $dy}]
        set ry2 [expr {$ry2 + $dy}]
        if {$shared} { shared_ring $rx1 $ry1 $rx2 $ry2 }
        set ring_bottom [expr {min($ring_bottom, $ry1)}]

        # nwell between neighbouring pfets
        set well [expr {[is_pmos $kind] ? "p" : "n"}]
        if {$previous eq "p" && $well eq "p"} {
            set top [expr {min($ry2, $last_top) + 0.265}]
            set bottom [expr {max($ry1, $last_bottom) - 0.265}]
            rect nwell [expr {$last_x2 - 0.1}] $bottom [expr {$rx1 + 0.1}] $top
        }
        set previous $well
        set last_x2 $rx2
        set last_top $ry2
        set last_bottom $ry1

        # ring tie on the ring's left side
        set tie [expr {[is_pmos $kind] ? "vdd" : "vss"}]
        lappend terms [list $tie up $rx1 [expr {$ry2 - 0.5}] ring]
    }

    # terminals of the devices
    foreach item $placed {
        lassign $item dev cx gate_edge unit
        set dy [lindex $shifts $unit]
        set kind [lindex $dev 1]
        if {$kind eq "res"} {
            lassign $dev label kind w l a b
            set head [expr {$l / 2.0 + 0.9975}]
            lappend terms [list $a up $cx [expr {$head + $dy}] pad]
            lappend terms [list $b down $cx [expr {$dy - $head}] pad]
            continue
        }
        lassign $dev label kind w l nf d g s
        set wf [expr {$w / double($nf)}]
        set split [expr {$nf == 2 && $l < 0.26}]
        set pitch [expr {($nf > 1 ? max($l, 0.185) : $l) + 0.29}]
        set lift [expr {[is_pmos $kind] ? 0.32 : 0.275}]

        # strip vias at the top of the strips, so that the stubs of
        # neighbouring strips run side by side only above the device
        set sy [expr {max(0.04, $wf / 2.0 - 0.18) + $dy}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            lappend terms [list [expr {$k % 2 == 0 ? $d : $s}] up $sx $sy strip]
        }

        # The generator gives a short two-finger device its first gate
        # contact below and its second above. The upper one is brought on
        # met1 past the device's right side to a gate stub below it.
        # Gate stubs sit on the 10 nm grid: a via centred on a 5 nm
        # point is cut 5 nm narrow and the GDS gets no via in it.
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {round(($cx + ($k + 0.5 - $nf / 2.0) * $pitch) * 100.0) / 100.0}]
            set gy_up [expr {$wf / 2.0 + $lift + $dy}]
            set gy_down [expr {$dy - $wf / 2.0 - $lift}]
            if {$split && $k == 1} {
                rect m1 [expr {$gx - 0.2}] [expr {$gy_up - 0.115}] [expr {$gate_edge + 0.1}] [expr {$gy_up + 0.115}]
                rect m1 [expr {$gate_edge - 0.1}] [expr {$gy_down - 0.13}] [expr {$gate_edge + 0.1}] [expr {$gy_up + 0.115}]
                lappend terms [list $g down $gate_edge $gy_down gate]
                continue
            }
            lappend terms [list $g down $gx $gy_down gate]

            # the unused top contact of a short gate is under met1's minimum area
            if {$l < 0.26 && !$split} { centred m1 $gx $gy_up 0.40 0.23 }
        }
    }

    # jumpers beyond the last device
    set jumper_x {}
    foreach net $jumpers {
        dict set jumper_x $net [expr {$x + 0.6 + 0.5 * [dict size $jumper_x]}]
    }
    set right [expr {$x + 1.0 + 0.5 * [llength $jumpers]}]

    # track intervals on each side
    set spans [dict create]
    foreach term $terms {
        lassign $term net side tx
        set key "$side $net"
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] lo hi
            dict set spans $key [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
        } else {
            dict set spans $key [list $tx $tx]
        }
    }
    foreach key [dict keys $spans] {
        lassign $key side net
        lassign [dict get $spans $key] lo hi
        if {[dict exists $spines $net]} { set lo [dict get $spines $net] }
        if {[dict exists $jumper_x $net]} { set hi [expr {max($hi, [dict get $jumper_x $net])}] }
        if {$net in $pins} { set hi $right }
        dict set spans $key [list $lo $hi]
    }

    # greedy track assignment, left edge first
    set track [dict create]
    foreach side {up down} {
        set ends {}
        set keys {}
        dict for {key span} $spans {
            if {[lindex $key 0] ne $side} continue
            if {[dict exists $fixed $key]} {
                set t [dict get $fixed $key]
                if {[string index $t 0] eq "="} {
                    set t [string range $t 1 end]
                    set near [list $t]
                } else {
                    set near [list [expr {$t - 1}] $t [expr {$t + 1}]]
                }
                while {[llength $ends] <= $t + 1} { lappend ends -1e9 }
                foreach n $near {
                    if {$n >= 0} { lset ends $n [expr {max([lindex $ends $n], [lindex $span 1])}] }
                }
                dict set track $key $t
            } else {
                lappend keys [list $key [lindex $span 0]]
            }
        }
        foreach item [lsort -real -index 1 $keys] {
            set key [lindex $item 0]
            lassign [dict get $spans $key] lo hi
            set chosen -1
            for {set t 0} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] + 0.7 < $lo} { set chosen $t ; break }
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends $hi
            } else {
                lset ends $chosen $hi
            }
            dict set track $key $chosen
        }
        set count($side) [llength $ends]
    }
    set y_up0 [expr {$ring_top + 0.35}]
    set y_down0 [expr {$ring_bottom - 0.35}]
    proc track_y {side t} {
        upvar y_up0 y_up0 y_down0 y_down0
        if {$side eq "up"} { return [expr {$y_up0 + 0.42 * $t}] }
        return [expr {$y_down0 - 0.42 * $t}]
    }

    # tracks
    set pin_at [dict create]
    set spine_at [dict create]
    set track_at [dict create]
    dict for {key t} $track {
        lassign $key side net
        lassign [dict get $spans $key] lo hi
        set ty [track_y $side $t]
        dict set track_at $key [list $lo $hi $ty]
        # In the output row vss carries only the ring ties, so the shield
        # between the outputs is as narrow as they are.
        set half [expr {$net in {outp outn} || ($net eq "vss" && $align eq "top") ? 0.07 : 0.13}]
        rect m1 [expr {$lo - 0.18}] [expr {$ty - $half}] [expr {$hi + 0.18}] [expr {$ty + $half}]
        if {[dict exists $spines $net]} {
            stack13 [dict get $spines $net] $ty
            dict lappend spine_at $net $ty
        }
        if {$net in $pins} { dict set pin_at $net [list $hi $ty] }
    }

    # jumpers
    dict for {net jx} $jumper_x {
        set yu [track_y up [dict get $track "up $net"]]
        set yd [track_y down [dict get $track "down $net"]]
        via1_at $jx $yu h v
        via1_at $jx $yd h v
        rect m2 [expr {$jx - 0.13}] [expr {$yd - 0.18}] [expr {$jx + 0.13}] [expr {$yu + 0.18}]
    }

    # stubs from terminals to tracks
    foreach term $terms {
        lassign $term net side tx ty what
        set yt [track_y $side [dict get $track "$side $net"]]
        switch $what {
            ring { mcon_at $tx $ty ; via1_at $tx $ty v v }
            strip { via1_at $tx $ty v v }
            pad { via1_at $tx $ty h v }
            gate { via1_at $tx $ty h v }
        }
        via1_at $tx $yt h v

        # minimum-width stubs between the via pads keep neighbouring stubs apart
        if {$side eq "up"} {
            rect m2 [expr {$tx - 0.07}] [expr {$ty - 0.18}] [expr {$tx + 0.07}] [expr {$yt + 0.18}]
        } else {
            rect m2 [expr {$tx - 0.07}] [expr {$yt - 0.18}] [expr {$tx + 0.07}] [expr {$ty + 0.18}]
        }
    }

    # at least a micron from ring to edge, so that n-wells of stacked rows stay apart
    set top [expr {max([track_y up [expr {$count(up) - 1}]] + 0.35, $ring_top + 1.0)}]
    set bottom [expr {min([track_y down [expr {$count(down) - 1}]] - 0.35, $ring_bottom - 1.0)}]
    save $cell
    return [dict create bottom $bottom top $top start $start right $right pins $pin_at \
        spines $spine_at spine_x $spines tracks $track_at]
}

# Data slicer: rx_slicer as the cell rx_dfe_slicer, placed once in each half

# cursor box in um, snapped to the 5 nm grid
proc slicer_box {x0 y0 x1 y1} {
    set corners {}
    foreach v [list $x0 $y0 $x1 $y1] {
        lappend corners [format %.3fum [expr {round(200.0 * $v) / 200.0}]]
    }
    box {*}$corners
}

proc slicer_paint {layer x0 y0 x1 y1} {
    set box [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    slicer_box {*}$box
    paint $layer
    if {$layer eq "metal1"} { lappend ::slicer_m1 $box }
    if {$layer eq "locali"} { lappend ::slicer_li $box }
}

proc slicer_via1 {x y} {
    slicer_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    slicer_paint metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    slicer_paint metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc slicer_via2 {x y} {
    slicer_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    slicer_paint metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    slicer_paint metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# tap strip with its contacts under a met1 rail, centred on y
proc slicer_tap {kind x0 x1 y} {
    set strips $::slicer_li
    slicer_paint ${kind}diff $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    slicer_paint ${kind}diffcont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    slicer_paint locali [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    slicer_paint viali [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    set ::slicer_li $strips
}

# device cell from the kit's generator, and the centre of its diffusion
proc slicer_device_cell {model w l nf topc botc} {
    set top [cellname list self]
    box values 0 0 0 0
    magic::gencell sky130::$model slicer_probe \
        w $w l $l nf $nf guard 0 topc $topc botc $botc viasrc 0 viadrn 0
    set def [instance list celldef slicer_probe]
    select cell slicer_probe
    delete
    load $def
    box values -100000 -100000 100000 100000
    select area [expr {[string match *nfet* $model] ? "ndiffc" : "pdiffc"}]
    set contacts [select bbox]
    select clear
    load $top
    set dy [expr {0.0025 * ([lindex $contacts 1] + [lindex $contacts 3])}]
    set half [expr {0.0025 * ([lindex $contacts 3] - [lindex $contacts 1])}]
    set pitch [expr {(0.005 * ([lindex $contacts 2] - [lindex $contacts 0]) - 0.17) / $nf}]
    return [list $def $dy $half $pitch]
}

# mcon wherever a met1 shape lands on a source or drain strip or on an li
# join. The generator draws the strips in li alone, so that the two strips of
# a device do not also couple through met1 over their whole length.
proc slicer_mcons {} {
    foreach li $::slicer_li {
        lassign $li lx0 ly0 lx1 ly1
        foreach m1 $::slicer_m1 {
            lassign $m1 mx0 my0 mx1 my1
            if {$mx0 >= $lx1 || $mx1 <= $lx0 || $my0 >= $ly1 || $my1 <= $ly0} continue
            set done 0
            foreach {ex ey} {0.06 0.03 0.03 0.06} {
                set cx0 [expr {max($lx0, $mx0 + $ex)}]
                set cx1 [expr {min($lx1, $mx1 - $ex)}]
                set cy0 [expr {max($ly0, $my0 + $ey)}]
                set cy1 [expr {min($ly1, $my1 - $ey)}]
                if {$cx1 - $cx0 >= 0.17 && $cy1 - $cy0 >= 0.17} {
                    slicer_box $cx0 $cy0 $cx1 $cy1
                    paint mcon
                    set done 1
                    break
                }
            }
            if {$done} continue

            # met1 that only partly covers the strip: one cut at the middle of
            # the overlap and a pad of its own around it
            set cx [expr {0.5 * (max($lx0, $mx0) + min($lx1, $mx1))}]
            set cy [expr {0.5 * (max($ly0, $my0) + min($ly1, $my1))}]
            # on the 5 nm grid, so that the cut and its pad are rounded alike
            set cx [expr {min(max(round($cx * 200.0), ceil(($lx0 + 0.085) * 200.0 - 1e-6)), floor(($lx1 - 0.085) * 200.0 + 1e-6)) / 200.0}]
            set cy [expr {min(max(round($cy * 200.0), ceil(($ly0 + 0.085) * 200.0 - 1e-6)), floor(($ly1 - 0.085) * 200.0 + 1e-6)) / 200.0}]
            if {$lx1 - $lx0 > $ly1 - $ly0} {
                set ex 0.145 ; set ey 0.115
            } else {
                set ex 0.115 ; set ey 0.145
            }
            slicer_box [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
            paint mcon
            slicer_box [expr {$cx - $ex}] [expr {$cy - $ey}] [expr {$cx + $ex}] [expr {$cy + $ey}]
            paint metal1
        }
    }
}

# drawing frame: x mirrored about ax and y about ay where asked
proc slicer_frame {mx ax my ay} { set ::slicer_fr [list $mx $ax $my $ay] }
proc slicer_fx {x} {
    lassign $::slicer_fr mx ax
    if {$mx} { return [expr {2.0 * $ax - $x}] }
    return $x
}
proc slicer_fy {y} {
    lassign $::slicer_fr mx ax my ay
    if {$my} { return [expr {2.0 * $ay - $y}] }
    return $y
}
proc slicer_rect {layer x0 y0 x1 y1} {
    slicer_paint $layer [slicer_fx $x0] [slicer_fy $y0] [slicer_fx $x1] [slicer_fy $y1]
}

# li plate joining strips on one node, drawn 0.03 um inside the box given so
# that its edges fall on the strips' edges
proc slicer_join {x0 y0 x1 y1} {
    slicer_rect locali [expr {$x0 + 0.03}] [expr {$y0 + 0.03}] [expr {$x1 - 0.03}] [expr {$y1 - 0.03}]
}

# wire of width w through the points x y x y ..., one axis at a time
proc slicer_path {layer w points} {
    set h [expr {$w / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        slicer_rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# via1 with its met1 and met2 pads long along x (h) or y (v)
proc slicer_v1 {x y {m1 h} {m2 h}} {
    slicer_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} dir [list $m1 $m2] {
        if {$dir eq "h"} {
            slicer_rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            slicer_rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
}

# via2 with a met3 pad large enough to stand alone
proc slicer_v2 {x y {m3 h}} {
    slicer_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    slicer_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    if {$m3 eq "h"} {
        slicer_rect metal3 [expr {$x - 0.36}] [expr {$y - 0.17}] [expr {$x + 0.36}] [expr {$y + 0.17}]
    } else {
        slicer_rect metal3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    }
}
proc slicer_v3 {x y} {
    slicer_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    slicer_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    slicer_rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# width of one finger of the slicer's device
proc slicer_width {name} {
    lassign [dict get $::sizes rx_slicer $name] model w l nf
    return [expr {$w / double($nf)}]
}

# One generated device in the frame, sized as the schematic's device of the
# same name, or one finger of it for a name ending in _0 or _1. A device with
# its gate contact at the left or right end (pad L or R, LR for both) lies on
# its side, with its source and drain as strips along x at cy -/+ 0.22; pad T
# or B stands upright with strips along y at cx -/+ 0.22. cx cy is the centre
# of the diffusion. Note that the generator gives a short device of two
# fingers one gate contact at each end, whatever the pad.
proc slicer_dev {inst cx cy pad} {
    set finger [regsub {_[01]$} $inst {} name]
    lassign [dict get $::sizes rx_slicer $name] model w l nf
    set w [expr {$w / double($nf)}]
    if {$finger} { set nf 1 }
    lassign $::slicer_fr mx ax my ay
    set cx [slicer_fx $cx]
    set cy [slicer_fy $cy]
    if {$mx} { set pad [string map {L R R L} $pad] }
    if {$my} { set pad [string map {T B B T} $pad] }
    if {$pad eq "RL"} { set pad LR }
    set topc [expr {$pad ne "B"}]
    set botc [expr {$pad in {B LR}}]
    set key $model/$w/$l/$nf/$topc/$botc
    if {![dict exists $::slicer_defs $key]} {
        dict set ::slicer_defs $key [slicer_device_cell $model $w $l $nf $topc $botc]
    }
    lassign [dict get $::slicer_defs $key] def dy half pitch

    # the li strips, 0.17 um wide and as long as the contacts
    for {set k 0} {$k <= $nf} {incr k} {
        set side [expr {($k - $nf / 2.0) * $pitch}]
        if {$pad in {R L LR}} {
            lappend ::slicer_li [list [expr {$cx - $half}] [expr {$cy + $side - 0.085}] \
                [expr {$cx + $half}] [expr {$cy + $side + 0.085}]]
        } else {
            lappend ::slicer_li [list [expr {$cx + $side - 0.085}] [expr {$cy - $half}] \
                [expr {$cx + $side + 0.085}] [expr {$cy + $half}]]
        }
    }
    switch $pad {
        R - LR { set orient 90 ; set px [expr {$cx - $dy}] ; set py $cy }
        L { set orient 270 ; set px [expr {$cx + $dy}] ; set py $cy }
        default { set orient 0 ; set px $cx ; set py [expr {$cy - $dy}] }
    }
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent [format %.3fum [snapped $px]] [format %.3fum [snapped $py]]
    identify $inst
    select clear
}

# The StrongARM is drawn as two halves mirrored about a vertical axis at
# x = A, the x1 half on the left, with the clocked tail and the equaliser on
# the axis. Its devices lie on their sides in rows, so that the strip of one
# device meets the strip of the next on the same node: tail and input pair,
# x1 between the inputs and the cross-coupled nfet, on1 between the nfet and
# pfet of the cross-coupled pair, with the set inverter's gate contacts at
# the end of that strip. The latch sits above it, mirrored about a horizontal
# axis at y = Ya, the q half on top, so q and qb both leave on the right.
# The cell is left loaded as the edit cell, and the port dict is returned.
proc draw_slicer {} {
    cellname create rx_dfe_slicer
    load rx_dfe_slicer
    set ::slicer_defs [dict create]
    set ::slicer_m1 {}
    set ::slicer_li {}

    # StrongARM columns, as distances to the left of the axis in the x1 half.
    # Devices on their sides in one row stand 0.47 um apart, 0.78 um with a
    # gate contact between them, and a gate contact lies 0.275 um beyond an
    # nfet's diffusion and 0.32 um beyond a pfet's.
    foreach {var name} {wt XMt w1 XM1 wa XMa1 w3 XM3 wsn XMsn wk XMk2 w5 XM5 wsp XMsp wp3 XMp3} {
        set $var [slicer_width $name]
    }
    set clock_gate [expr {$wt / 2.0 + 0.275}]
    set pair_end [expr {0.75 + $w1}]
    set sn_start [expr {1.1 + $w3 + 0.8}]
    set sn_end [expr {$sn_start + $wsn}]
    set sp_start [expr {1.1 + $w5 + 0.85}]
    set sp_end [expr {$sp_start + $wsp}]
    set p3_start [expr {$sp_end + 0.47}]
    set p3_end [expr {$p3_start + $wp3}]
    set p3_gate [expr {$p3_end + 0.32}]
    set s_riser [expr {min($sn_end, $sp_end) - 0.6}]
    set r_riser [expr {$sp_start + 0.15}]

    # The dummy's gate via must clear the precharge's clock riser, and the
    # trim device ends past the dummy's start so that one li plate joins them.
    set k_end [expr {max($sn_end + 0.47 + $wk, $p3_gate + 0.2)}]
    set k_start [expr {$k_end - $wk}]
    set k_gate [expr {$k_end + 0.275}]
    set a_start [expr {max($pair_end + 0.5, $k_start + 0.4 - $wa)}]
    set a_end [expr {$a_start + $wa}]
    set a_gate [expr {$a_end + 0.275}]

    # StrongARM axis, latch axis, and the latch's gate columns (P1 to P4 and
    # K1). The latch's pfets start 0.045 um further right than its nfets to
    # share a gate bar with the nfet below.
    set A [expr {ceil(($k_gate + 0.55) * 10.0) / 10.0}]
    set Ya 12.2
    set P1 [expr {$A + 0.3}]
    set P2 [expr {$P1 + max(0.275 + [slicer_width XMsbn], 0.32 + [slicer_width XMsbp]) + 0.525}]
    set P3 [expr {$P2 + max(0.275 + [slicer_width XMsdn] + 0.525, 0.32 + [slicer_width XMsdp] + 0.55)}]
    set wqd [slicer_width XMqd]
    set wqu [slicer_width XMqu]
    set wkeep [slicer_width XMkqd2]
    set kqd_start [expr {$P3 + 0.275 + $wqd + 0.47}]
    set kbd_start [expr {$kqd_start + $wkeep + 0.785}]
    set P4 [expr {$kbd_start + $wkeep + 0.83}]
    set K1 [expr {$P1 + 0.325}]
    set xr [expr {$P4 + 0.32 + [slicer_width XMgp] + 1.18}]

    # StrongARM, by the x1 half's names
    set partner {XM1 XM2 XMa1 XMa2 XM3 XM4 XMsn XMrn XMk2 XMk1 XM5 XM6
                 XMsp XMrp XMp3 XMp4 XMp2 XMp1}
    foreach mx {0 1} {
        slicer_frame $mx $A 0 0
        set name [dict create]
        foreach {a b} $partner { dict set name $a [expr {$mx ? $b : $a}] }

        slicer_dev [dict get $name XM1] [expr {$A - 0.75 - $w1 / 2.0}] 2.1 R
        slicer_dev [dict get $name XMa1] [expr {$A - $a_start - $wa / 2.0}] 2.1 L
        slicer_dev [dict get $name XM3] [expr {$A - 1.1 - $w3 / 2.0}] 3.1 R
        slicer_dev [dict get $name XMsn] [expr {$A - $sn_start - $wsn / 2.0}] 3.1 R
        slicer_dev [dict get $name XMk2] [expr {$A - $k_start - $wk / 2.0}] 3.1 L
        slicer_dev [dict get $name XM5] [expr {$A - 1.1 - $w5 / 2.0}] 4.4 R
        slicer_dev [dict get $name XMsp] [expr {$A - $sp_start - $wsp / 2.0}] 4.4 R
        slicer_dev [dict get $name XMp3] [expr {$A - $p3_start - $wp3 / 2.0}] 4.4 L
        slicer_dev [dict get $name XMp2] [expr {$A - 1.0}] 6.1 T

        # tail between the clocked switch and the input pair, and the strips
        # of the trim device joined to those of the input device
        slicer_join [expr {$A - $wt / 2.0 + 0.3}] 1.205 [expr {$A - 0.9}] 1.995
        slicer_join [expr {$A - $a_start - 0.1}] 1.765 [expr {$A - $pair_end + 0.1}] 1.995
        slicer_join [expr {$A - $a_start - 0.1}] 2.205 [expr {$A - $pair_end + 0.1}] 2.435

        # x1: input strips to the cross-coupled nfet, the dummy and the precharge
        slicer_join [expr {$A - 1.1 - $w3}] 2.205 [expr {$A - 1.1}] 2.995
        slicer_join [expr {$A - $a_end}] 2.205 [expr {$A - $k_start}] 2.995
        slicer_join [expr {$A - min($k_end, $p3_end)}] 3.205 [expr {$A - max($k_start, $p3_start)}] 4.295
        set xv [expr {$A - $k_start - $wk / 2.0 - 0.13}]
        slicer_v1 $xv 2.88
        slicer_v1 $xv 3.32
        slicer_rect metal2 [expr {$xv - 0.16}] 2.75 [expr {$xv + 0.16}] 3.45

        # on1 between the cross-coupled devices, with the set inverter's gates
        # The join covers the set inverter's gate contacts in y, to avoid li
        # notches, and their met1 pads, no longer part of a wire, are grown
        # inwards to the minimum area.
        slicer_rect locali [expr {$A - $sn_start + 0.19}] 3.205 [expr {$A - 1.13}] 4.295
        foreach y {2.955 4.255} {
            slicer_box [slicer_fx [expr {$A - $sn_start + 0.155}]] $y [slicer_fx [expr {$A - $sn_start + 0.465}]] [expr {$y + 0.29}]
            paint metal1
        }

        # s between the set inverter's devices, its vss strip down to the rail
        set xs [expr {$A - $sn_start - $wsn / 2.0}]
        slicer_join [expr {$A - min($sn_end, $sp_end)}] 3.205 [expr {$A - max($sn_start, $sp_start)}] 4.295
        slicer_v1 $xs 2.88
        slicer_path metal2 0.14 [list $xs 2.88 $xs 0.25]
        slicer_v1 $xs 0.25
        slicer_v1 [expr {$A - $s_riser}] 3.75

        # on2's gates at the axis: cross-coupled pair, precharge and equaliser
        slicer_rect metal1 [expr {$A - 0.955}] 2.955 [expr {$A - 0.665}] 5.3
        slicer_rect metal1 [expr {$A - 0.955}] 4.95 [expr {$A - 0.105}] 5.2

        # vdd: precharge strip to the pfet strip, straps to the rail
        slicer_rect metal1 [expr {$A - 1.335}] 4.6 [expr {$A - 1.105}] 5.2
        foreach d [list [expr {1.1 + $w5 - 0.5}] [expr {$sp_end - 1.12}] [expr {$p3_start + $wp3 / 2.0 + 0.15}]] {
            slicer_rect metal1 [expr {$A - $d}] 4.6 [expr {$A - $d + 0.3}] 7.8
        }

        # vss strip of the clocked switch
        slicer_rect metal1 [expr {$A - $wt / 2.0 + 0.2}] 0.4 [expr {$A - 0.9}] 0.995

        # clock: the switch's gate to the inner precharge devices up the side
        # of the pair, and to the outer ones along the foot of the input rows
        set xc [expr {$A - $clock_gate}]
        slicer_path metal1 0.14 [list $xc 1.1 [expr {$A - $p3_gate}] 1.1]
        slicer_v1 $xc 1.1 v v
        slicer_v1 [expr {$A - $p3_gate}] 1.1 v v
        slicer_path metal2 0.14 [list [expr {$A - $p3_gate}] 1.1 [expr {$A - $p3_gate}] 4.4]
        slicer_v1 [expr {$A - $p3_gate}] 4.4 v v
        slicer_path metal2 0.14 [list $xc 1.1 $xc 7.42 [expr {$A - 1.0}] 7.42]
        slicer_v1 [expr {$A - 1.0}] 7.42 h h
    }
    slicer_frame 0 0 0 0

    # axis devices
    slicer_dev XMt $A 1.1 LR
    slicer_dev XMeq $A 5.6 T
    slicer_rect metal1 [expr {$A - 0.9}] 0.4 [expr {$A + 0.9}] 0.995
    slicer_rect metal1 [expr {$A - 1.115}] 7.305 [expr {$A + 1.115}] 7.535
    slicer_rect metal1 [expr {$A - 0.115}] 6.42 [expr {$A + 0.115}] 7.42

    # cross-couplings over the axis, on1 low and on2 high
    slicer_v1 [expr {$A - 1.4}] 3.55
    slicer_path metal2 0.14 [list [expr {$A - 1.4}] 3.55 [expr {$A + 0.825}] 3.55]
    slicer_v1 [expr {$A + 0.825}] 3.55 v h
    slicer_v1 [expr {$A + 1.4}] 4.05
    slicer_path metal2 0.14 [list [expr {$A + 1.4}] 4.05 [expr {$A - 0.825}] 4.05]
    slicer_v1 [expr {$A - 0.825}] 4.05 v h

    # inputs and trims on met3 tracks from the left edge
    # The input tracks swap heights at the axis (inn over to met4), so that
    # inp sees the x1 half as inn sees the x2 half, and a vss track between
    # them keeps their coupling, which counts twice in the summer's load, low.
    set yin {inp 1.95 inn 3.25 trimp 1.25 trimn 0.6}
    set xend [expr {$A + $k_gate + 0.36}]
    foreach {x y0 y1 dir} [list [expr {$A - 0.475}] 2.1 1.95 h [expr {$A + 0.475}] 2.1 1.95 v \
                               [expr {$A + $k_gate}] 3.1 3.25 h [expr {$A - $a_gate}] 2.1 1.25 h \
                               [expr {$A + $a_gate}] 2.1 0.6 h] {
        slicer_v1 $x $y0 v h
        slicer_path metal2 0.14 [list $x $y0 $x $y1]
        slicer_v2 $x $y1 $dir
    }
    slicer_v1 [expr {$A - $k_gate}] 3.1 v v
    slicer_rect metal2 0.015 2.94 [expr {$A - $k_gate + 0.13}] 3.26
    slicer_rect metal3 0 1.8 [expr {$A - 0.05}] 2.1
    slicer_path metal3 0.3 [list [expr {$A - 0.2}] 1.95 [expr {$A - 0.2}] 3.25 $xend 3.25]
    slicer_rect metal3 0 3.1 [expr {$A - 1.0}] 3.4
    slicer_v3 [expr {$A - 1.0}] 3.25
    slicer_path metal4 0.3 [list [expr {$A - 1.0}] 3.25 [expr {$A + 0.5}] 3.25 [expr {$A + 0.5}] 1.95]
    slicer_v3 [expr {$A + 0.5}] 1.95
    slicer_rect metal3 [expr {$A + 0.25}] 1.8 $xend 2.1
    foreach {net y} [lrange $yin 4 end] x [list [expr {$A - $a_gate}] [expr {$A + $a_gate}]] {
        slicer_rect metal3 0 [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}]
    }
    foreach {net y} $yin { slicer_v2 0.2 $y }

    # vss track between the inputs, tied to the set and reset inverters' vss
    slicer_rect metal3 0 2.45 [expr {$A - 1.55}] 2.75
    slicer_rect metal3 [expr {$A + 1.55}] 2.45 $xend 2.75
    foreach x [list [expr {$A - $sn_start - $wsn / 2.0}] [expr {$A + $sn_start + $wsn / 2.0}]] {
        slicer_v2 $x 2.6
        slicer_rect metal2 [expr {$x - 0.185}] 2.46 [expr {$x + 0.185}] 3.01
    }

    # latch, by the q half's names
    set partner {XMsbn XMrbn XMsbp XMrbp XMsdn XMrdn XMsdp XMrdp XMqd XMbd
                 XMqu XMbu XMkqd2 XMkbd2 XMkbd1 XMkqd1
                 XMgn XMfn XMgp XMfp XMkqu2 XMkbu2 XMkbu1 XMkqu1}
    foreach {var name} {wsbn XMsbn wsbp XMsbp wsdn XMsdn wsdp XMsdp wgn XMgn wgp XMgp} {
        set $var [slicer_width $name]
    }
    set kqd_gate [expr {$kqd_start + $wkeep + 0.275}]
    set kbd_gate [expr {$kbd_start + $wkeep + 0.275}]
    foreach my {0 1} {
        slicer_frame 0 0 $my $Ya
        set name [dict create]
        foreach {a b} $partner { dict set name $a [expr {$my ? $b : $a}] }
        set yn [expr {$Ya + 1.0}]
        set y1 [expr {$Ya + 2.3}]
        set y2 [expr {$Ya + 3.3}]

        slicer_dev [dict get $name XMsbn] [expr {$P1 + 0.275 + $wsbn / 2.0}] $yn L
        slicer_dev [dict get $name XMsbp] [expr {$P1 + 0.32 + $wsbp / 2.0}] $y1 L
        slicer_dev [dict get $name XMsdn] [expr {$P2 + 0.275 + $wsdn / 2.0}] $yn L
        slicer_dev [dict get $name XMsdp] [expr {$P2 + 0.32 + $wsdp / 2.0}] $y1 L
        slicer_dev [dict get $name XMqd] [expr {$P3 + 0.275 + $wqd / 2.0}] $yn L
        slicer_dev [dict get $name XMqu] [expr {$P3 + 0.32 + $wqu / 2.0}] [expr {$Ya + 2.8}] L
        slicer_dev [dict get $name XMkqd2] [expr {$kqd_start + $wkeep / 2.0}] $yn R
        slicer_dev [dict get $name XMkbd1] [expr {$kbd_start + $wkeep / 2.0}] $yn R
        slicer_dev [dict get $name XMgn] [expr {$P4 + 0.275 + $wgn / 2.0}] $yn L
        slicer_dev [dict get $name XMgp] [expr {$P4 + 0.32 + $wgp / 2.0}] $y1 L
        slicer_dev [dict get $name XMkqu2] [expr {$K1 + 0.53}] $y2 L
        slicer_dev [dict get $name XMkbu1] [expr {$K1 + 1.46}] $y2 R

        # set inverter: gate bar, output sb, rails
        slicer_rect metal1 [expr {$P1 - 0.115}] [expr {$Ya + 0.855}] [expr {$P1 + 0.115}] [expr {$Ya + 2.445}]
        slicer_join [expr {$P1 + 0.32}] [expr {$Ya + 1.105}] [expr {$P1 + 0.275 + $wsbp}] [expr {$Ya + 2.195}]
        slicer_rect metal1 [expr {$P1 + 0.275}] [expr {$Ya + 0}] [expr {$P1 + 0.275 + $wsbn}] [expr {$Ya + 0.895}]
        slicer_rect metal1 [expr {$K1 + 0.9}] [expr {$Ya + 2.405}] [expr {$K1 + 1.05}] [expr {$Ya + 3.95}]

        # delayed copy: sb to its gates, output sd, rails
        slicer_rect metal1 [expr {$P1 + 0.2 + $wsbn}] [expr {$Ya + 1.105}] $P2 [expr {$Ya + 1.335}]
        slicer_rect metal1 [expr {$P2 - 0.115}] [expr {$Ya + 0.855}] [expr {$P2 + 0.115}] [expr {$Ya + 2.445}]
        slicer_join [expr {$P2 + 0.32}] [expr {$Ya + 1.105}] [expr {$P2 + 0.075 + $wsdn}] [expr {$Ya + 2.195}]
        slicer_rect metal1 [expr {$P2 + 0.275}] [expr {$Ya + 0}] [expr {$P2 + 0.275 + $wsdn}] [expr {$Ya + 0.895}]
        foreach x [list [expr {$P2 + 0.32 + 0.25 * $wsdp}] [expr {$P2 + 0.32 + 0.75 * $wsdp}]] {
            slicer_rect metal1 [expr {$x - 0.15}] [expr {$Ya + 2.405}] [expr {$x + 0.15}] [expr {$Ya + 3.95}]
        }

        # sb to the pull-up's gates, one at each end, and to the keeper's nfet
        set qu_end [expr {$P3 + 0.32 + $wqu}]
        set qu_gate [expr {$qu_end + 0.32}]
        slicer_v1 $P2 [expr {$Ya + 2.3}] v h
        slicer_path metal2 0.14 [list $P2 [expr {$Ya + 2.3}] $P3 [expr {$Ya + 2.3}]]
        slicer_v1 $P3 [expr {$Ya + 2.3}] v h
        slicer_rect metal1 [expr {$P3 - 0.115}] [expr {$Ya + 2.155}] [expr {$P3 + 0.115}] [expr {$Ya + 3.445}]
        slicer_rect metal1 [expr {$qu_gate - 0.115}] [expr {$Ya + 2.35}] [expr {$qu_gate + 0.115}] [expr {$Ya + 3.2}]
        slicer_path metal2 0.14 [list $P3 [expr {$Ya + 2.3}] $P3 [expr {$Ya + 1.4}] $kqd_gate [expr {$Ya + 1.4}] $kqd_gate [expr {$Ya + 1.0}]]
        slicer_v1 $kqd_gate [expr {$Ya + 1.0}] v v
        slicer_path metal2 0.14 [list $qu_gate [expr {$Ya + 1.4}] $qu_gate [expr {$Ya + 2.6}]]
        slicer_v1 $qu_gate [expr {$Ya + 2.6}] v v

        # q: pull-down and keeper strips on one plate, the pull-up's shared
        # drain down to it and up to the keepers' pfets, and the bar at the
        # right end that also gates the buffer and the other half's keeper
        set xq [expr {$P3 + 0.32 + $wqu / 2.0}]
        slicer_join [expr {$P3 + 0.275}] [expr {$Ya + 1.105}] [expr {$kqd_start + $wkeep}] [expr {$Ya + 2.095}]
        slicer_rect metal1 [expr {$P3 + 0.275}] [expr {$Ya + 0}] [expr {$P3 + 0.275 + $wqd}] [expr {$Ya + 0.895}]
        slicer_v1 $xq [expr {$Ya + 2.8}]
        slicer_v1 $xq [expr {$Ya + 1.75}]
        slicer_path metal2 0.14 [list $xq [expr {$Ya + 1.75}] $xq [expr {$Ya + 3.7}] [expr {$K1 + 0.53}] [expr {$Ya + 3.7}] [expr {$K1 + 0.53}] [expr {$Ya + 3.52}]]
        slicer_v1 [expr {$K1 + 0.53}] [expr {$Ya + 3.52}]
        slicer_rect metal1 [expr {$qu_end - 0.07}] [expr {$Ya + 1.8}] [expr {$P4 + 0.115}] [expr {$Ya + 2.03}]
        slicer_rect metal1 [expr {$P4 - 0.115}] [expr {$Ya + 0.855}] [expr {$P4 + 0.115}] [expr {$Ya + 3.635}]
        slicer_rect metal1 $kbd_gate [expr {$Ya + 0.9}] $P4 [expr {$Ya + 1.1}]
        slicer_rect metal1 $kbd_start [expr {$Ya + 0}] [expr {$kbd_start + $wkeep}] [expr {$Ya + 0.895}]

        # vdd: the pull-up's outer strips joined on met2, the upper one to the rail
        foreach x [list [expr {$P3 + 1.0}] [expr {$qu_end - 0.72}]] {
            slicer_v1 $x [expr {$Ya + 2.32}]
            slicer_v1 $x [expr {$Ya + 3.28}]
            slicer_path metal2 0.14 [list $x [expr {$Ya + 2.32}] $x [expr {$Ya + 3.28}]]
            slicer_rect metal1 [expr {$x - 0.15}] [expr {$Ya + 3.2}] [expr {$x + 0.15}] [expr {$Ya + 3.95}]
        }

        # buffer
        slicer_rect metal1 [expr {$P4 + 0.275}] [expr {$Ya + 0}] [expr {$P4 + 0.275 + $wgn}] [expr {$Ya + 0.895}]
        slicer_join [expr {$P4 + 0.32}] [expr {$Ya + 1.105}] [expr {$P4 + 0.275 + $wgn}] [expr {$Ya + 2.195}]
        slicer_rect metal1 [expr {$P4 + 0.02 + $wgp}] [expr {$Ya + 2.405}] [expr {$P4 + 0.32 + $wgp}] [expr {$Ya + 3.95}]

        # keepers' pfets by the set inverter: q, vdd, and q on the gate
        slicer_rect metal1 [expr {$K1 + 1.25}] [expr {$Ya + 3.405}] [expr {$K1 + 1.67}] [expr {$Ya + 3.95}]
        slicer_v1 [expr {$K1 + 1.99}] [expr {$Ya + 3.3}] v v
        slicer_path metal2 0.14 [list [expr {$K1 + 1.99}] [expr {$Ya + 3.3}] [expr {$K1 + 1.99}] [expr {$Ya + 3.7}]]

        # outputs
        slicer_v1 $P4 [expr {$Ya + 3.0}] v h
        slicer_path metal2 0.14 [list $P4 [expr {$Ya + 3.0}] $xr [expr {$Ya + 3.0}]]
        slicer_v1 [expr {$P4 + 0.275 + $wgn / 2.0}] [expr {$Ya + 1.65}]
        slicer_path metal2 0.14 [list [expr {$P4 + 0.275 + $wgn / 2.0}] [expr {$Ya + 1.65}] $xr [expr {$Ya + 1.65}]]
    }
    slicer_frame 0 0 0 0

    # sd down to the other half's pull-down on met2, rd up on met3
    slicer_v1 [expr {$P2 + 0.5}] [expr {$Ya + 1.4}]
    slicer_path metal2 0.14 [list [expr {$P2 + 0.5}] [expr {$Ya + 1.4}] [expr {$P2 + 0.5}] [expr {$Ya - 0.5}] \
        $P3 [expr {$Ya - 0.5}] $P3 [expr {$Ya - 1.0}]]
    slicer_v1 $P3 [expr {$Ya - 1.0}] v v
    slicer_v1 [expr {$P2 + 0.85}] [expr {$Ya - 1.4}]
    slicer_v2 [expr {$P2 + 0.85}] [expr {$Ya - 1.4}] v
    slicer_path metal3 0.3 [list [expr {$P2 + 0.85}] [expr {$Ya - 1.4}] [expr {$P2 + 0.85}] [expr {$Ya + 1.0}] \
        $P3 [expr {$Ya + 1.0}]]
    slicer_v1 $P3 [expr {$Ya + 1.0}] v v
    slicer_v2 $P3 [expr {$Ya + 1.0}]

    # keeper nodes between the halves: kqd on met2, kbd on met3
    set xa [expr {$kqd_start + $wkeep / 2.0}]
    set xb [expr {$kbd_start + $wkeep / 2.0}]
    slicer_v1 $xa [expr {$Ya + 0.78}]
    slicer_path metal2 0.14 [list $xa [expr {$Ya + 0.78}] $xa [expr {$Ya - 0.3}] $xb [expr {$Ya - 0.3}] $xb [expr {$Ya - 1.22}]]
    slicer_v1 $xb [expr {$Ya - 1.22}]
    slicer_v1 $xb [expr {$Ya + 1.22}]
    slicer_v2 $xb [expr {$Ya + 1.22}] v
    slicer_path metal3 0.3 [list $xb [expr {$Ya + 1.22}] $xb [expr {$Ya + 0.3}] $xa [expr {$Ya + 0.3}] $xa [expr {$Ya - 0.78}]]
    slicer_v2 $xa [expr {$Ya - 0.78}] v
    slicer_v1 $xa [expr {$Ya - 0.78}]

    # kqu on met3, kbu on met4
    set xa [expr {$K1 + 0.53}]
    set xb [expr {$K1 + 1.46}]
    slicer_v1 $xa [expr {$Ya + 3.08}]
    slicer_v2 $xa [expr {$Ya + 3.08}] v
    slicer_path metal3 0.3 [list $xa [expr {$Ya + 3.08}] $xa $Ya $xb $Ya $xb [expr {$Ya - 3.08}]]
    slicer_v2 $xb [expr {$Ya - 3.08}] v
    slicer_v1 $xb [expr {$Ya - 3.08}]
    slicer_v1 $xb [expr {$Ya + 3.08}]
    slicer_v2 $xb [expr {$Ya + 3.08}] v
    slicer_v3 $xb [expr {$Ya + 3.08}]
    slicer_path metal4 0.3 [list $xb [expr {$Ya + 3.08}] $xb [expr {$Ya - 0.5}] $xa [expr {$Ya - 0.5}] $xa [expr {$Ya - 3.08}]]
    slicer_v3 $xa [expr {$Ya - 3.08}]
    slicer_v2 $xa [expr {$Ya - 3.08}] v
    slicer_v1 $xa [expr {$Ya - 3.08}]

    # s from the StrongARM to the q half's inverter and the qb half's keeper,
    # r to the qb half's inverter and the q half's keeper. Both rise left of
    # the gate bars, away from sb and rb, and r crosses s on met3.
    set xsv [expr {$P1 - 0.55}]
    set xrv [expr {$P1 - 1.75}]
    slicer_path metal2 0.14 [list [expr {$A - $s_riser}] 3.75 [expr {$A - $s_riser}] 7.4]
    slicer_v2 [expr {$A - $s_riser}] 7.4
    slicer_path metal3 0.34 [list [expr {$A - $s_riser}] 7.4 $xsv 7.4]
    slicer_v2 $xsv 7.4
    slicer_path metal2 0.14 [list $xsv 7.4 $xsv [expr {$Ya + 1.65}] $P1 [expr {$Ya + 1.65}]]
    slicer_v1 $P1 [expr {$Ya + 1.65}] v v
    slicer_path metal2 0.14 [list $xsv [expr {$Ya - 3.3}] $K1 [expr {$Ya - 3.3}]]
    slicer_v1 $K1 [expr {$Ya - 3.3}] v v
    slicer_v1 [expr {$A + $r_riser}] 3.75
    slicer_path metal2 0.14 [list [expr {$A + $r_riser}] 3.75 [expr {$A + $r_riser}] 8.1]
    slicer_v2 [expr {$A + $r_riser}] 8.1
    slicer_path metal3 0.34 [list [expr {$A + $r_riser}] 8.1 $xrv 8.1]
    slicer_v2 $xrv 8.1
    slicer_path metal2 0.14 [list $xrv 8.1 $xrv [expr {$Ya + 3.3}] $K1 [expr {$Ya + 3.3}]]
    slicer_v1 $K1 [expr {$Ya + 3.3}] v v
    slicer_v2 $xrv [expr {$Ya - 1.65}]
    slicer_path metal3 0.34 [list $xrv [expr {$Ya - 1.65}] [expr {$P1 - 0.1}] [expr {$Ya - 1.65}]]
    slicer_v2 [expr {$P1 - 0.1}] [expr {$Ya - 1.65}]
    slicer_v1 $P1 [expr {$Ya - 1.65}] v v

    # rails, taps, wells and the risers that join the inner rails to the ports
    set ytop [expr {$Ya + 4.45}]
    slicer_rect metal1 0 0 $xr 0.5
    slicer_tap psub 0.3 [expr {$xr - 0.3}] 0.25
    slicer_rect metal1 0 7.75 $xr 8.25
    slicer_tap nsub 0.3 [expr {$xr - 0.3}] 8.0
    slicer_rect metal1 [expr {$P1 - 0.9}] [expr {$Ya - 0.3}] $xr [expr {$Ya + 0.3}]
    slicer_tap psub [expr {$P1 - 0.6}] [expr {$xr - 0.3}] $Ya
    slicer_rect metal1 0 [expr {$Ya + 3.95}] $xr $ytop
    slicer_tap nsub 0.3 [expr {$xr - 0.3}] [expr {$Ya + 4.2}]
    slicer_rect nwell 0 3.82 $xr [expr {$Ya - 1.705}]
    slicer_rect nwell 0 [expr {$Ya + 1.705}] $xr [expr {$ytop + 0.15}]
    foreach {x y0 y1} [list [expr {$xr - 1.2}] 8.0 [expr {$Ya + 4.2}] [expr {$xr - 0.35}] 0.25 $Ya] {
        foreach y [list $y0 $y1] {
            slicer_v1 $x $y
            slicer_v2 $x $y v
        }
        slicer_path metal3 0.3 [list $x $y0 $x $y1]
    }

    # clock down to the bottom edge
    slicer_path metal2 0.14 [list [expr {$A - $clock_gate}] 1.1 [expr {$A - $clock_gate}] 0]

    slicer_mcons

    # ports
    set ports [dict create]
    foreach {net y} $yin {
        dict set ports $net [list metal2 0 [expr {$y - 0.07}] 0.3 [expr {$y + 0.07}]]
    }
    foreach {net y} [list q [expr {$Ya + 3.0}] qb [expr {$Ya - 3.0}] qbufb [expr {$Ya + 1.65}] qbuf [expr {$Ya - 1.65}]] {
        dict set ports $net [list metal2 [expr {$xr - 0.3}] [expr {$y - 0.07}] $xr [expr {$y + 0.07}]]
    }
    dict set ports clk [list metal2 [expr {$A - $clock_gate - 0.185}] 0 [expr {$A - $clock_gate + 0.185}] 0.31]
    slicer_rect metal2 [expr {$A - $clock_gate - 0.185}] 0 [expr {$A - $clock_gate + 0.185}] 0.31
    foreach {net y} $yin { slicer_rect metal2 0 [expr {$y - 0.07}] 0.3 [expr {$y + 0.07}] }
    dict set ports vdd [list metal1 0 [expr {$Ya + 3.95}] $xr $ytop]
    dict set ports vss [list metal1 0 0 $xr 0.5]
    set index 0
    foreach net {inp inn trimp trimn clk q qb qbuf qbufb vdd vss} {
        lassign [dict get $ports $net] layer x0 y0 x1 y1
        slicer_box $x0 $y0 $x1 $y1
        label $net c $layer
        port make [incr index]
        dict set result $net [list [expr {$layer eq "metal1" ? "met1" : "met2"}] \
            [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]]
    }

    select clear
    box values 0 0 0 0
    return $result
}
# Spine slots of a half, as the index of the first slot and the nets from
# left to right, a dash for an empty slot; slot i stands at x = 0.7 i. Rows
# on the right start past the last slot of their section and rows on the
# left before the first, drawn as on the right and placed mirrored. The unit
# cells of sections 2 and 3 stand in pairs at the same heights, reach the
# same spines and pin those nets to the same tracks. A net that two sections
# place apart is joined by a met4 strap. The nets of the left rows take the
# slots nearest to them, those of the output row the slots nearest to it.
set slot_lists {
    1 {-1 {t1s ibias s2 sa2 s3 sb2 vdd vss sp sn sa3 sb3 m1 m2 m3 sb1 - - sa1 - outp - outn}}
    2 {-1 {t1s ibias s2 m2 s3 m3 vdd vss vbs sgnb1 - - m1 - - sb1 - - sa1}}
    3 {0 {ibias s2 m2 s3 m3 vdd vss}}
}
proc slot_x {k} { return [expr {0.7 * $k}] }

# spine positions and first device of a row on one side, in the row's own
# frame, which is mirrored for the left
proc group_spines {section side} {
    lassign [dict get $::slot_lists $section] first list
    set sign [expr {$side eq "R" ? 1 : -1}]
    set spines [dict create]
    set k $first
    foreach net $list {
        if {$net ne "-"} { dict set spines $net [expr {$sign * [slot_x $k]}] }
        incr k
    }
    set edge [expr {$sign * [slot_x [expr {$side eq "R" ? $k - 1 : $first}]]}]
    return [list $spines [expr {$edge + 1.3}]]
}

# Summer rows as {cell devices pins fixed names align}. Complementary nets keep a
# track between them, because their coupling counts twice in the differential
# load, and the outputs have vss between them.
proc summer_rows {} {
    set apart {{up outp} 0 {up vss} 1 {up outn} 2 {down dn} 0 {down dp} 2}
    set rows [dict create]

    # Output row: every device on the summer outputs except the loads, so
    # that each output is one short track. Taps 2 and 3 stand at the band
    # end, and the main pair and the tap-1 quad at the right end, where the
    # VGA inputs leave and the tap-1 wires come in.
    set taps23 ring
    foreach tap {2 3} {
        lappend taps23 \
            [dev ap$tap rx_dfe_tap/XMap sa$tap dp$tap outp] \
            [dev an$tap rx_dfe_tap/XMan sa$tap dn$tap outn] \
            [dev bp$tap rx_dfe_tap/XMbp sb$tap dp$tap outn] \
            [dev bn$tap rx_dfe_tap/XMbn sb$tap dn$tap outp] \
            [dev mp$tap rx_dfe_tap/XMmp outp vdd m$tap] \
            [dev mn$tap rx_dfe_tap/XMmn outn vdd m$tap]
    }
    set devices [list $taps23 \
        [list ring \
            [dev mp rx_dfe_tap1/XMmp outp vdd m1] \
            [dev mn rx_dfe_tap1/XMmn outn vdd m1]] \
        [list ring \
            [dev m1 rx_dfe_summer/XM1 sp inp outn] \
            [dev m2 rx_dfe_summer/XM2 sn inn outp]] \
        [list ring \
            [dev ap rx_dfe_tap1/XMap sa1 dp outp] \
            [dev bp rx_dfe_tap1/XMbp sb1 dp outn] \
            [dev an rx_dfe_tap1/XMan sa1 dn outn] \
            [dev bn rx_dfe_tap1/XMbn sb1 dn outp]]]
    dict set rows out [list rx_dfe_out $devices {inp inn dp2 dn2 dp3 dn3 dp dn} $apart {inp vgap inn vgan} top]

    # loads, their outputs on to the slicer's inputs at the right end
    dict set rows load [list rx_dfe_load [list \
        [dev rlp rx_dfe_summer/XRlp vdd outp] \
        [dev rln rx_dfe_summer/XRln vdd outn] \
    ] {outp outn} {{down outn} 0 {down outp} 2} {}]

    # sign select and tap switches of taps 2 and 3
    foreach tap {2 3} {
        dict set rows sign$tap [list rx_dfe_sign$tap [list \
            [dev sa rx_dfe_tap/XMsa sa$tap sgnb$tap s$tap] \
            [dev sb rx_dfe_tap/XMsb sb$tap t${tap}s s$tap] \
            [dev inn rx_dfe_tap/XMinn sgnb$tap t${tap}s vss] \
            [dev inp rx_dfe_tap/XMinp sgnb$tap t${tap}s vdd] \
        ] [list t${tap}s] {} {}]
    }

    # degeneration, tails and bias diode, the tails in pieces of at most 17
    # fingers, about 55 um to a row
    set devices [concat [list [dev rs rx_dfe_summer/XRs sp sn]] [pieces tp rx_dfe_summer/XMtp 17 sp ibias vss] \
        [pieces tn rx_dfe_summer/XMtn 17 sn ibias vss] [list [dev bias rx_dfe_summer/XMbias ibias ibias vss]]]
    set row {}
    set width 0.0
    set index 0
    foreach device $devices {
        if {[lindex $device 1] eq "res"} {
            set extent [expr {[lindex $device 2] + 1.6}]
        } else {
            set extent [expr {[lindex $device 4] * ([lindex $device 3] + 0.29) + 1.6}]
        }
        if {[llength $row] && $width + $extent > 55.0} {
            dict set rows tail$index [list rx_dfe_tail$index $row {} {} {}]
            incr index
            set row {}
            set width 0.0
        }
        lappend row $device
        set width [expr {$width + $extent}]
    }
    dict set rows tail$index [list rx_dfe_tail$index $row {} {} {}]

    # tap-1 source bias, a stacked diode of the unit sources' shape, and the sign inverter
    dict set rows tap1bias [list rx_dfe_tap1bias [list \
        [dev rn rx_dfe_tap1/XMrn rg ibias vss] \
        [dev rd1 rx_dfe_tap1/XMrd1 vbs vbs rds] \
        [dev rd2 rx_dfe_tap1/XMrd2 rds vbs vss] \
        [dev rp1 rx_dfe_tap1/XMrp1 rg rg vdd] \
        [dev rp2 rx_dfe_tap1/XMrp2 vbs rg vdd] \
        [dev inn rx_dfe_tap1/XMinn sgnb1 t1s vss] \
        [dev inp rx_dfe_tap1/XMinp sgnb1 t1s vdd] \
    ] {} {} {}]

    # tap-1 unit cell, which decodes the sign itself; its switches sit next
    # to the spines, so that sa1, sb1 and m1 stay short
    set cell rx_dfe_cell1
    dict set rows dac1 [list rx_dfe_dac1 [list \
        [dev a $cell/XMa sa1 ea x] \
        [dev b $cell/XMb sb1 eb x] \
        [dev off $cell/XMoff m1 cb x] \
        [dev src $cell/XMsrc x vbs xs] \
        [dev src2 $cell/XMsrc2 xs vbs vss] \
        [dev inn $cell/XMinn cb c vss] \
        [dev an1 $cell/XMan1 ea cb vss] \
        [dev an2 $cell/XMan2 ea t1s vss] \
        [dev bn1 $cell/XMbn1 eb cb vss] \
        [dev bn2 $cell/XMbn2 eb sgnb1 vss] \
        [dev inp $cell/XMinp cb c vdd] \
        [dev ap1 $cell/XMap1 pa cb vdd] \
        [dev ap2 $cell/XMap2 ea t1s pa] \
        [dev bp1 $cell/XMbp1 pb cb vdd] \
        [dev bp2 $cell/XMbp2 eb sgnb1 pb] \
    ] {c} {{up sa1} 0 {up sb1} 3 {up m1} 6 {up vss} =8 {up vdd} =9 {down vbs} =0 {down t1s} =1 {down sgnb1} =2} {}]

    # tap-2 and tap-3 unit cells side by side
    set cell rx_dfe_cell
    dict set rows dac23 [list rx_dfe_dac23 [list \
        [dev src2 $cell/XMsrc x2 ibias vss] \
        [dev on2 $cell/XMon s2 c2 x2] \
        [dev off2 $cell/XMoff m2 cb2 x2] \
        [dev inn2 $cell/XMinn cb2 c2 vss] \
        [dev inp2 $cell/XMinp cb2 c2 vdd] \
        [dev inp3 $cell/XMinp cb3 c3 vdd] \
        [dev inn3 $cell/XMinn cb3 c3 vss] \
        [dev off3 $cell/XMoff m3 cb3 x3] \
        [dev on3 $cell/XMon s3 c3 x3] \
        [dev src3 $cell/XMsrc x3 ibias vss] \
    ] {c2 c3} {{up s2} =0 {up m2} =1 {up s3} =2 {up m3} =3 {up vss} =4 {up vdd} =5 {down ibias} =0} {}]
    return $rows
}

# row cell for one section and side, drawn once; the unit cells, which stand
# on both sides, get a cell of their own for the left
proc row_cell {rows key section side} {
    lassign [dict get $rows $key] cell devices pins fixed names align
    if {$side eq "L" && $key in {dac1 dac23}} { append cell _l }
    if {![dict exists $::row_cells $cell]} {
        lassign [group_spines $section $side] spines start
        if {$align eq ""} { set align centre }
        dict set ::row_cells $cell [draw_row $cell $devices $spines $start $pins $fixed $align]
    }
    return [list $cell [dict get $::row_cells $cell]]
}

# met1 tracks and met2 via pads that a row placed with its bottom at y on one
# side would put in the band, as {layer net x1 x2 y half-height}
proc row_segments {info side y} {
    set sign [expr {$side eq "R" ? 1 : -1}]
    set shift [expr {$y - [dict get $info bottom]}]
    set segments {}
    dict for {net ys} [dict get $info spines] {
        set sx [expr {$sign * [dict get $info spine_x $net]}]
        foreach ty $ys {
            lappend segments [list m2 $net [expr {$sx - 0.19}] [expr {$sx + 0.19}] [expr {$ty + $shift}] 0.18]
        }
    }
    dict for {key at} [dict get $info tracks] {
        set net [lindex $key 1]
        if {![dict exists $info spine_x $net]} continue
        lassign $at lo hi ty
        set x1 [expr {$sign * ($lo - 0.18)}]
        set x2 [expr {$sign * ($hi + 0.18)}]
        lappend segments [list m1 $net [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] [expr {$ty + $shift}] 0.13]
    }
    return $segments
}

# true when no segment meets one of another net already in the band
proc clear_of {segments} {
    foreach a $segments {
        lassign $a layer net x1 x2 y half
        foreach b $::band_segments {
            lassign $b layer2 net2 u1 u2 v half2
            if {$layer ne $layer2} continue

            # via stacks of one net on one spine must coincide or stand apart
            if {$net eq $net2} {
                if {$layer eq "m2" && abs($x1 - $u1) < 0.01 && abs($y - $v) > 0.001 && abs($y - $v) < 0.65} { return 0 }
                continue
            }
            if {$x1 < $u2 + 0.14 && $u1 < $x2 + 0.14 && abs($y - $v) < $half + $half2 + 0.14} { return 0 }
        }
    }
    return 1
}

# place a row cell with its bottom at y on one side of the half, and note its
# spine points, band shapes, pins and extent; returns its height
proc place_row {cell info side y names} {
    set bottom [dict get $info bottom]
    set height [expr {[dict get $info top] - $bottom}]
    set sign [expr {$side eq "R" ? 1 : -1}]
    load rx_dfe_half
    box values 0 0 0 0
    if {$side eq "R"} {
        getcell $cell child 0 [um $bottom] parent 0 [um $y]
    } else {
        getcell $cell h child 0 [um $bottom] parent 0 [um $y]
    }
    set shift [expr {$y - $bottom}]
    dict for {net ys} [dict get $info spines] {
        set sx [expr {$sign * [dict get $info spine_x $net]}]
        foreach ty $ys { lappend ::band_points [list $net $sx [expr {$ty + $shift}]] }
    }
    lappend ::band_segments {*}[row_segments $info $side $y]
    dict for {net at} [dict get $info pins] {
        lassign $at px py
        if {[dict exists $names $net]} { set net [dict get $names $net] }
        dict set ::half_pins $net [list $side [expr {$sign * $px}] [expr {$py + $shift}]]
    }
    lappend ::half_items [list $cell $side [expr {$sign * [dict get $info right]}] $y [expr {$y + $height}]]
    return $height
}

# place a row at the first height from y up where its tracks in the band meet
# none of the other side's; returns its top
proc place_clear {rows key section side y {names {}}} {
    lassign [row_cell $rows $key $section $side] cell info
    set y [snapped $y]
    while {![clear_of [row_segments $info $side $y]]} { set y [snapped [expr {$y + 0.05}]] }
    return [expr {$y + [place_row $cell $info $side $y $names]}]
}

# a met1 or met2 shape in the band, for the check that rows of the two sides
# do not meet there
proc band_segment {layer net x1 x2 y half} {
    lappend ::band_segments [list $layer $net $x1 $x2 $y $half]
}

# Band of one half: the spine points grouped into met3 runs, one for each net
# and slot, the runs of a net joined by met4 straps, and the nets in cross
# extended down to the axis. Fails on two runs that would touch, or on a run
# over the box keep (the slicer). Returns the crossing x of each net in cross
# and a point on the longest run of every net.
proc draw_band {cross keep} {
    set runs [dict create]
    foreach point $::band_points {
        lassign $point net x y
        set key [list $net [format %.3f $x]]
        if {[dict exists $runs $key]} {
            lassign [dict get $runs $key] lo hi
            dict set runs $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
        } else {
            dict set runs $key [list $y $y]
        }
    }

    # nets that cross the axis: the run that comes lowest goes down to it
    set crossings [dict create]
    foreach net $cross {
        set best ""
        dict for {key span} $runs {
            if {[lindex $key 0] ne $net} continue
            if {$best eq "" || [lindex $span 0] < [lindex [dict get $runs $best] 0]} { set best $key }
        }
        dict set runs $best [list 0.0 [lindex [dict get $runs $best] 1]]
        dict set crossings $net [lindex $best 1]
    }

    # straps, nearest run first
    set straps {}
    set nets [lsort -unique [lmap key [dict keys $runs] {lindex $key 0}]]
    foreach net $nets {
        set keys [lsort -index 1 -real [lmap key [dict keys $runs] {if {[lindex $key 0] ne $net} continue ; set key}]]
        set joined [lrange $keys 0 0]
        set left [lrange $keys 1 end]
        while {[llength $left]} {
            set best {}
            foreach a $joined {
                foreach b $left {
                    lassign [dict get $runs $a] alo ahi
                    lassign [dict get $runs $b] blo bhi
                    set cost [expr {abs([lindex $a 1] - [lindex $b 1]) + 10.0 * max(0.0, max($alo, $blo) - min($ahi, $bhi))}]
                    if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $a $b] }
                }
            }
            lassign $best cost a b
            set y [strap_height $runs $straps $a $b]
            foreach key [list $a $b] {
                lassign [dict get $runs $key] lo hi
                dict set runs $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
            }
            lappend straps [list $y [lindex $a 1] [lindex $b 1]]
            lappend joined $b
            set left [lsearch -all -inline -not -exact $left $b]
        }
    }

    # check and draw
    set keys [dict keys $runs]
    foreach a $keys {
        lassign $a anet ax
        lassign [dict get $runs $a] alo ahi
        lassign $keep kx1 ky1 kx2 ky2
        if {$ax + 0.15 > $kx1 && $ax - 0.15 < $kx2 && $ahi + 0.2 > $ky1 && $alo - 0.2 < $ky2} {
            error "spine of $anet at $ax runs over the slicer"
        }
        foreach b $keys {
            lassign $b bnet bx
            if {$bnet eq $anet || abs($ax - $bx) > 0.01} continue
            lassign [dict get $runs $b] blo bhi
            if {$blo - 0.2 < $ahi + 0.2 + 0.3 && $alo - 0.2 < $bhi + 0.2 + 0.3} {
                error "spines of $anet and $bnet meet at $ax"
            }
        }
    }
    load rx_dfe_half
    dict for {key span} $runs {
        lassign $key net x
        lassign $span lo hi
        rect m3 [expr {$x - 0.15}] [expr {$lo - 0.2}] [expr {$x + 0.15}] [expr {$hi + 0.2}]
    }
    foreach strap $straps {
        lassign $strap y xa xb
        via3_at $xa $y
        via3_at $xb $y
        rect m4 [expr {min($xa, $xb) - 0.15}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.15}] [expr {$y + 0.15}]
    }

    # a point on each net's longest run, for its label
    set labels [dict create]
    dict for {key span} $runs {
        lassign $key net x
        lassign $span lo hi
        if {![dict exists $labels $net] || $hi - $lo > [lindex [dict get $labels $net] 2]} {
            dict set labels $net [list $x [expr {($lo + $hi) / 2.0}] [expr {$hi - $lo}]]
        }
    }
    return [dict create crossings $crossings labels $labels]
}

# Height of a strap between runs a and b: within both runs where they overlap,
# or in the gap between them, clear of the other straps across the same slots
# and of other nets' runs in the slots that a run must grow into.
proc strap_height {runs straps a b} {
    lassign [dict get $runs $a] alo ahi
    lassign [dict get $runs $b] blo bhi
    set xa [lindex $a 1]
    set xb [lindex $b 1]
    set lo [expr {min(max($alo, $blo), min($ahi, $bhi))}]
    set hi [expr {max(max($alo, $blo), min($ahi, $bhi))}]
    set middle [expr {($lo + $hi) / 2.0}]
    set steps [expr {int(($hi - $lo) / 0.05)}]
    for {set k 0} {$k <= $steps} {incr k} {
        set y [snapped [expr {$middle + (($k % 2) ? 1 : -1) * 0.05 * (($k + 1) / 2)}]]
        if {$y < $lo || $y > $hi} continue
        set clear 1
        foreach strap $straps {
            lassign $strap sy sa sb
            if {abs($sy - $y) < 0.65 && min($xa, $xb) - 0.8 < max($sa, $sb) && max($xa, $xb) + 0.8 > min($sa, $sb)} { set clear 0 ; break }
        }
        if {!$clear} continue
        dict for {key span} $runs {
            lassign $key net x
            if {$net eq [lindex $a 0]} continue
            lassign $span slo shi
            foreach {rx rlo rhi} [list $xa $alo $ahi $xb $blo $bhi] {
                if {abs($x - $rx) > 0.01} continue
                set glo [expr {min($rlo, $y)}]
                set ghi [expr {max($rhi, $y)}]
                if {$slo - 0.2 < $ghi + 0.2 + 0.3 && $glo - 0.2 < $shi + 0.2 + 0.3} { set clear 0 }
            }
        }
        if {$clear} { return $y }
    }
    error "no room for a strap of [lindex $a 0] between $xa and $xb"
}

# One half: the band of spines in the middle, rows on both sides. In section
# 1 the right holds the output row at the axis, the loads on it and the data
# slicer beside them, and the left the sign rows of taps 2 and 3 and the
# tails. Returns the pins, extents and band figures in the half's coordinates.
proc draw_half {rows} {
    set ::row_cells [dict create]
    set ::band_points {}
    set ::half_pins [dict create]
    set ::half_items {}
    set ::band_segments {}
    set slicer [draw_slicer]
    cellname create rx_dfe_half
    load rx_dfe_half

    # output row at the axis
    set out_top [place_clear $rows out 1 R 1.0 [lindex [dict get $rows out] 4]]
    set out_right [lindex [lsearch -inline -index 0 $::half_items rx_dfe_out] 2]

    # data slicer above the output row, just right of the loads
    set width 0.0
    set height 0.0
    dict for {net shape} $slicer {
        lassign $shape layer x1 y1 x2 y2
        set width [expr {max($width, $x2)}]
        set height [expr {max($height, $y2)}]
    }
    set load_right [dict get [lindex [row_cell $rows load 1 R] 1] right]
    load rx_dfe_half
    set x0 [snapped [expr {$load_right + 2.5}]]
    set y0 [snapped [expr {$out_top + 1.0}]]
    box values 0 0 0 0
    getcell rx_dfe_slicer child 0 0 parent [um $x0] [um $y0]
    dict for {net shape} $slicer {
        lassign $shape layer x1 y1 x2 y2
        set layer [string map {met m} $layer]
        dict set ::half_pins slicer_$net [list $layer [expr {$x1 + $x0}] [expr {$y1 + $y0}] [expr {$x2 + $x0}] [expr {$y2 + $y0}]]
    }
    set keep [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]]
    lappend ::half_items [list rx_dfe_slicer R [expr {$x0 + $width}] $y0 [expr {$y0 + $height}]]

    # Slicer rails to the supply spines. The lower rail is reached from the
    # slicer's own vss riser on met4 over the loads, so that the loads can
    # sit on the output row.
    lassign [group_spines 1 R] spines
    lassign [dict get $::half_pins slicer_vdd] layer x1 y1 x2 y2
    set py [expr {($y1 + $y2) / 2.0}]
    set sx [dict get $spines vdd]
    rect m1 [expr {$sx - 0.2}] [expr {$py - 0.13}] [expr {$x1 + 0.5}] [expr {$py + 0.13}]
    stack13 $sx $py
    lappend ::band_points [list vdd $sx $py]
    band_segment m1 vdd [expr {$sx - 0.2}] [expr {$x1 + 0.5}] $py 0.13
    band_segment m2 vdd [expr {$sx - 0.19}] [expr {$sx + 0.19}] $py 0.18
    set riser [expr {$x0 + [lindex [dict get $slicer vss] 3] - 0.35}]
    set py [expr {$y0 + 1.1}]
    set sx [dict get $spines vss]
    via3_at $riser $py
    rect m4 [expr {$sx - 0.165}] [expr {$py - 0.15}] [expr {$riser + 0.165}] [expr {$py + 0.15}]
    via3_at $sx $py
    lappend ::band_points [list vss $sx $py]

    # loads on the output row, their outputs on to the slicer's inputs
    set load_top [place_clear $rows load 1 R $out_top]
    foreach {pin net dx} {inp outp 0.8 inn outn 1.5} {
        lassign [dict get $::half_pins $net] side px py
        lassign [dict get $::half_pins slicer_$pin] layer x1 y1 x2 y2
        set sy [expr {($y1 + $y2) / 2.0}]
        set xl [expr {$x0 - $dx}]
        via1_at $px $py h h
        rect m2 [expr {$px - 0.18}] [expr {$py - 0.13}] [expr {$xl + 0.19}] [expr {$py + 0.13}]
        via2_at $xl $py h
        rect m3 [expr {$xl - 0.15}] [expr {min($py, $sy) - 0.2}] [expr {$xl + 0.15}] [expr {max($py, $sy) + 0.2}]
        via2_at $xl $sy h
        rect m2 [expr {$xl - 0.19}] [expr {$sy - 0.13}] [expr {$x1 + 0.33}] [expr {$sy + 0.13}]
    }

    # sign rows and tails on the left
    set top [dict create L 0.0 R [expr {max($out_top, $load_top, $y0 + $height)}]]
    foreach key [concat {sign2 sign3} [lsort -dictionary [dict keys $rows tail*]]] {
        dict set top L [place_clear $rows $key 1 L [dict get $top L]]
    }

    # Sections 2 and 3: unit cells in pairs at the same heights, each side
    # where it is free. The gap above section 1 takes the straps of m2 and
    # m3. The tap-1 bias goes on the left above the tap-1 cells, with nothing
    # beside it.
    foreach {section key pins} {2 dac1 {c t1c} 3 dac23 {c2 t2c c3 t3c}} {
        set below 0.0
        set pitch 0.0
        foreach side {L R} {
            set info [lindex [row_cell $rows $key $section $side] 1]
            set below [expr {max($below, -[dict get $info bottom])}]
            set pitch [expr {max($pitch, [dict get $info top] - [dict get $info bottom])}]
            dict set floor $side [expr {[dict get $top $side] + ($section == 2 ? 2.6 : 1.0)}]
        }
        set y [expr {min([dict get $floor L], [dict get $floor R]) + $below}]
        set placed 0
        while {$placed < 15} {
            foreach side {R L} {
                lassign [row_cell $rows $key $section $side] cell info
                set bottom [snapped [expr {$y + [dict get $info bottom]}]]
                if {$placed == 15 || $bottom < [dict get $floor $side] - 1e-6} continue
                if {![clear_of [row_segments $info $side $bottom]]} continue
                set names {}
                foreach {pin prefix} $pins { lappend names $pin $prefix$placed }
                place_row $cell $info $side $bottom $names
                dict set floor $side [expr {$y + [dict get $info top]}]
                dict set top $side [dict get $floor $side]
                incr placed
            }
            set y [expr {$y + $pitch}]
        }
        if {$section == 2} {
            set y [place_clear $rows tap1bias 2 L [expr {max([dict get $top L], [dict get $top R]) + 1.0}]]
            dict set top L $y
            dict set top R $y
        }
    }

    set band [draw_band {vdd vss t1s} $keep]
    save rx_dfe_half
    return [dict merge $band [dict create pins $::half_pins items $::half_items]]
}

# label a port on a small piece of metal drawn in the top cell
proc port_label {name layer x y} {
    if {$layer in {m3 m4}} { centred $layer $x $y 0.3 0.4 } else { centred $layer $x $y 0.26 0.26 }
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# a row pin at the row's far end to a met4 line at x
proc pin_to_m4 {px py x} {
    via1_at $px $py h h
    rect m2 [expr {min($px, $x) - 0.19}] [expr {$py - 0.13}] [expr {max($px, $x) + 0.19}] [expr {$py + 0.13}]
    via2_at $x $py h
    centred m3 $x $py 0.5 0.5
    via3_at $x $py
}

# The top cell: the even half above the axis, the odd half mirrored below it.
proc draw_top {half gap} {
    cellname create rx_dfe
    load rx_dfe
    box values 0 0 0 0
    getcell rx_dfe_half child 0 0 parent 0 [um $gap]
    getcell rx_dfe_half v child 0 0 parent 0 [um [expr {-$gap}]]
    set pins [dict get $half pins]
    set items [dict get $half items]

    # supplies and the tap-1 sign cross the axis on their spines
    dict for {net sx} [dict get $half crossings] {
        rect m3 [expr {$sx - 0.15}] [expr {-$gap - 0.2}] [expr {$sx + 0.15}] [expr {$gap + 0.2}]
        port_label $net m3 $sx 0.0
    }

    # per-half outputs and bias on their spines
    foreach {net even odd} {outp sep sop outn sen son ibias ib_sum0 ib_sum1} {
        lassign [dict get $half labels $net] sx y
        port_label $even m3 $sx [expr {$y + $gap}]
        port_label $odd m3 $sx [expr {-$y - $gap}]
    }

    # tap-2 and tap-3 decisions of each half
    foreach {pin even odd} {dp2 t2e t2o dn2 t2eb t2ob dp3 t3e t3o dn3 t3eb t3ob} {
        lassign [dict get $pins $pin] side px py
        port_label $even m1 $px [expr {$py + $gap}]
        port_label $odd m1 $px [expr {-$py - $gap}]
    }

    # data slicers: clocks, trims and buffered outputs
    foreach {pin even odd} {clk ckd ckdb trimp tr_de_p tr_do_p trimn tr_de_n tr_do_n qbuf db_e db_o qbufb dbb_e dbb_o} {
        lassign [dict get $pins slicer_$pin] layer x1 y1 x2 y2
        set px [expr {($x1 + $x2) / 2.0}]
        set py [expr {($y1 + $y2) / 2.0}]
        port_label $even $layer $px [expr {$py + $gap}]
        port_label $odd $layer $px [expr {-$py - $gap}]
    }

    # tap-1 wires: each slicer's latch outputs to the other half's steering quad
    # The true wires of both halves stand on one side of a vss shield and the
    # complements on the other. A wire and its complement run side by side
    # over their whole length and switch against each other, so their
    # coupling counts twice, while wires of the two halves meet only near
    # the axis.
    set slicer_right [lindex [lsearch -inline -index 0 $items rx_dfe_slicer] 2]
    set out_right [lindex [lsearch -inline -index 0 $items rx_dfe_out] 2]
    set x [expr {max($slicer_right + 0.9, $out_right + 0.5)}]
    foreach {from to sign} {q dp -1 q dp 1 qb dn 1 qb dn -1} {
        lassign [dict get $pins slicer_$from] layer x1 y1 x2 y2
        set qy [expr {-$sign * (($y1 + $y2) / 2.0 + $gap)}]
        lassign [dict get $pins $to] side px py
        set dy [expr {$sign * ($py + $gap)}]
        rect m2 [expr {$x2 - 0.3}] [expr {$qy - 0.07}] [expr {$x + 0.2}] [expr {$qy + 0.07}]
        rect m4 [expr {$x - 0.15}] [expr {min($qy, $dy) - 0.2}] [expr {$x + 0.15}] [expr {max($qy, $dy) + 0.2}]
        foreach y [list $qy $dy] {
            via2_at $x $y h
            centred m3 $x $y 0.5 0.5
            via3_at $x $y
        }
        rect m2 [expr {$px - 0.18}] [expr {$dy - 0.13}] [expr {$x + 0.2}] [expr {$dy + 0.13}]
        via1_at $px $dy h h
        if {$from eq "q" && $sign == 1} { set shield [expr {$x + 1.2}] }
        set x [expr {$x + ($from eq "q" && $sign == 1 ? 2.4 : 1.4)}]
    }

    # shield, tied to the slicers' lower rails
    lassign [dict get $pins slicer_qb] layer x1 y1 x2 y2
    set reach [expr {($y1 + $y2) / 2.0 + $gap + 0.5}]
    rect m4 [expr {$shield - 0.15}] [expr {-$reach}] [expr {$shield + 0.15}] $reach
    lassign [dict get $pins slicer_vss] layer x1 y1 x2 y2
    foreach sign {1 -1} {
        set ry [expr {$sign * (($y1 + $y2) / 2.0 + $gap)}]
        rect m1 [expr {$x2 - 0.3}] [expr {$ry - 0.13}] [expr {$shield + 0.2}] [expr {$ry + 0.13}]
        stack13 $shield $ry
        centred m3 $shield $ry 0.5 0.5
        via3_at $shield $ry
    }
    set out_top [lindex [lsearch -inline -index 0 $items rx_dfe_out] 4]
    lappend items [list tap1_wires R [expr {$x - 1.4}] 0.0 $out_top]

    # shared inputs and codes on met4 lines from one half to the other, on
    # the side of their rows and no further out than the rows below them
    set shared {vgap vgan t2s t3s}
    for {set k 0} {$k < 15} {incr k} { lappend shared t1c$k t2c$k t3c$k }
    foreach side {L R} sign {-1 1} {
        set lines {}
        foreach net $shared {
            lassign [dict get $pins $net] pin_side px py
            if {$pin_side eq $side} { lappend lines [list $net $px $py] }
        }
        set x [expr {-$sign * 1e9}]
        foreach line [lsort -real -index 2 $lines] {
            lassign $line net px py
            set edge 0.0
            foreach item $items {
                lassign $item name item_side reach y1 y2
                if {$item_side eq $side && $y1 < $py + 1.0} { set edge [expr {$sign * max($sign * $edge, $sign * $reach)}] }
            }
            set x [expr {$sign * max($sign * $x + 0.9, $sign * $edge + 2.0)}]
            pin_to_m4 $px [expr {$py + $gap}] $x
            pin_to_m4 $px [expr {-$py - $gap}] $x
            rect m4 [expr {$x - 0.15}] [expr {-$py - $gap - 0.2}] [expr {$x + 0.15}] [expr {$py + $gap + 0.2}]
            port_label $net m4 $x 0.0
        }
    }
    save rx_dfe
}

# build
set rows [summer_rows]
set half [draw_half $rows]
draw_top $half 2.0
load rx_dfe
select top cell
port makeall
save rx_dfe
if {[string match *.gds $dfe_out]} {
    gds write $dfe_out
}
