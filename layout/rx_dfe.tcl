# Nipe DFE core rx_dfe, drawn from the kit's device generators
# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/rx_dfe.tcl <gds out>

# Every device sits in its own guard ring with the ring kept on li, so that
# met1 tracks may cross it. A cell is one row of devices: sources and drains
# go up on met2 to met1 tracks above the row, gates go down to tracks below it,
# a net found in both channels is joined by a met2 jumper at the row's left, and
# nets shared by stacked rows run on met3 spines at fixed x down the column.

set dfe_out [lindex $argv end]

# grid and paint
proc snapped {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return "[format %.3f [snapped $v]]um" }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc centred {layer x y w h} {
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

# Row cell. Each device is {name kind w l nf d g s} with w the total width
# (kind nfet, lvt or pfet), or {name res w l a b} for a high-resistance poly
# resistor with terminal a up and b down. Returns a dict with the cell's
# bounds, the right-hand pins and every track. A track in fixed keeps the
# tracks either side of it empty along its span.
proc draw_row {cell devices spines pins {fixed {}}} {
    cellname create $cell
    load $cell
    select top cell

    # expand short multi-finger devices into single fingers
    set list {}
    foreach dev $devices {
        lassign $dev name kind w l nf
        if {$kind ne "res" && $nf > 1 && $l < 0.26} {
            for {set k 0} {$k < $nf} {incr k} {
                lset dev 0 ${name}_$k
                lset dev 2 [expr {$w / double($nf)}]
                lset dev 4 1
                lappend list $dev
            }
        } else {
            lappend list $dev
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
            lappend upper $d $s [expr {$kind eq "pfet" ? "vdd" : "vss"}]
            lappend lower $g
        }
    }
    set upper [lsort -unique $upper]
    set lower [lsort -unique $lower]
    set jumpers {}
    foreach net $upper {
        if {$net in $lower && ![dict exists $spines $net]} { lappend jumpers $net }
    }
    set spine_end 0.0
    dict for {net sx} $spines { if {$sx > $spine_end} { set spine_end $sx } }
    set jx0 [expr {$spine_end + 0.7}]
    set jumper_x {}
    set k 0
    foreach net $jumpers {
        dict set jumper_x $net [expr {$jx0 + 0.5 * $k}]
        incr k
    }
    set x [expr {$jx0 + 0.5 * [llength $jumpers] + 0.6}]

    # place the devices centred on y = 0
    set terms {}
    set previous ""
    set ring_top -1e9
    set ring_bottom 1e9
    set index 0
    foreach dev $list {
        set name d$index
        incr index
        set kind [lindex $dev 1]
        set well [expr {$kind eq "pfet" ? "p" : "n"}]
        if {$previous ne ""} {
            set x [expr {$x + ($previous eq $well ? 0.6 : 1.0)}]
        }
        if {$kind eq "res"} {
            lassign $dev label kind w l a b
            set type [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format %.2f $w]]]
            set params [list l $l full_metal 0]
        } else {
            lassign $dev label kind w l nf d g s
            set type [dict get {nfet sky130_fd_pr__nfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8} $kind]
            set wf [expr {$w / double($nf)}]
            set params [list w [snapped $wf] l $l nf $nf guard 1 full_metal 0]
        }
        lassign [place_device $name $type $params $x 0] rx1 ry1 rx2 ry2
        set dy [expr {-($ry1 + $ry2) / 2.0}]
        move_device $name $dy
        set ry1 [expr {$ry1 + $dy}]
        set ry2 [expr {$ry2 + $dy}]
        set cx [expr {($rx1 + $rx2) / 2.0}]
        if {$ry2 > $ring_top} { set ring_top $ry2 }
        if {$ry1 < $ring_bottom} { set ring_bottom $ry1 }

        # nwell between neighbouring pfets
        if {$previous eq "p" && $well eq "p"} {
            set top [expr {min($ry2, $last_top) + 0.265}]
            set bottom [expr {max($ry1, $last_bottom) - 0.265}]
            rect nwell [expr {$last_x2 - 0.1}] $bottom [expr {$rx1 + 0.1}] $top
        }

        # ring tie on the ring's left side
        set tie [expr {$kind eq "pfet" ? "vdd" : "vss"}]
        lappend terms [list $tie up $rx1 [expr {$ry2 - 0.5}] ring]

        if {$kind eq "res"} {
            set head [expr {$l / 2.0 + 0.9975}]
            lappend terms [list $a up $cx $head pad]
            lappend terms [list $b down $cx [expr {-$head}] pad]
        } else {
            set pitch [expr {($nf > 1 ? max($l, 0.185) : $l) + 0.29}]
            set lift [expr {$kind eq "pfet" ? 0.32 : 0.275}]
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
                lappend terms [list [expr {$k % 2 == 0 ? $d : $s}] up $sx 0.04 strip]
            }
            for {set k 0} {$k < $nf} {incr k} {
                set gx [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
                lappend terms [list $g down $gx [expr {-$wf / 2.0 - $lift}] gate]

                # the unused top contact of a short gate is under met1's minimum area
                if {$l < 0.26} { centred m1 $gx [expr {$wf / 2.0 + $lift}] 0.40 0.23 }
            }
        }
        set previous $well
        set last_x2 $rx2
        set last_top $ry2
        set last_bottom $ry1
        set x $rx2
    }
    set right [expr {$x + 1.0}]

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
        if {[dict exists $jumper_x $net]} { set lo [dict get $jumper_x $net] }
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
                while {[llength $ends] <= $t + 1} { lappend ends -1e9 }
                foreach n [list [expr {$t - 1}] $t [expr {$t + 1}]] {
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
        rect m1 [expr {$lo - 0.18}] [expr {$ty - 0.13}] [expr {$hi + 0.18}] [expr {$ty + 0.13}]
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
        if {$side eq "up"} {
            rect m2 [expr {$tx - 0.13}] [expr {$ty - 0.18}] [expr {$tx + 0.13}] [expr {$yt + 0.18}]
        } else {
            rect m2 [expr {$tx - 0.13}] [expr {$yt - 0.18}] [expr {$tx + 0.13}] [expr {$ty + 0.18}]
        }
    }

    # at least a micron from ring to edge, so that n-wells of stacked rows stay apart
    set top [expr {max([track_y up [expr {$count(up) - 1}]] + 0.35, $ring_top + 1.0)}]
    set bottom [expr {min([track_y down [expr {$count(down) - 1}]] - 0.35, $ring_bottom - 1.0)}]
    save $cell
    return [dict create bottom $bottom top $top right $right pins $pin_at spines $spine_at tracks $track_at]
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
    slicer_box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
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
    slicer_paint ${kind}diff $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    slicer_paint ${kind}diffcont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    slicer_paint locali [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    slicer_paint viali [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}

# device cell from the kit's generator, and the centre of its diffusion
proc slicer_device_cell {type w nf topc botc} {
    set top [cellname list self]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 slicer_probe \
        w $w l 0.15 nf $nf guard 0 topc $topc botc $botc
    set def [instance list celldef slicer_probe]
    select cell slicer_probe
    delete
    load $def
    box values -100000 -100000 100000 100000
    select area [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    set contacts [select bbox]
    select clear
    load $top
    set dy [expr {0.0025 * ([lindex $contacts 1] + [lindex $contacts 3])}]
    return [list $def $dy]
}

# The x1 half is drawn above a horizontal axis and the x2 half is its mirror
# image below, so that inp/inn and q/qb are wired alike. Each half has its
# nfets next to the axis and its pfets under a vdd rail. Met1 stubs take the
# terminals to met2 tracks in three channels per half (A at the axis, B
# between the rows, C under the rail), and met3 spines join the channels.
# The cell is left loaded as the edit cell, and the port dict is returned.
proc draw_slicer {} {
    cellname create rx_dfe_slicer
    load rx_dfe_slicer
    set cell rx_dfe_slicer

    # mirror names for the x2 half
    set mirror {x1 x2 on1 on2 s r sb rb sd rd q qb kqd kbd kqu kbu qbufb qbuf
                inp inn trimp trimn}
    foreach {a b} $mirror { dict set swap $a $b ; dict set swap $b $a }

    # columns, 1.3 um apart so that two met3 spines fit over each one
    set pitch 1.3
    for {set c 0} {$c <= 11} {incr c} { set X($c) [expr {0.75 + $pitch * $c}] }
    set xright [expr {$X(11) + 0.6}]

    # heights above the axis
    set yN 1.6
    set yP 11.6
    set track(A0) 0.65
    set track(A1) 1.13
    set track(B0) 6.5
    set track(B1) 6.98
    set track(B2) 7.46
    set track(B3) 7.94
    set track(C0) [expr {$yP + 0.55}]
    set track(C1) [expr {$yP + 1.03}]
    set railIn 12.95
    set railOut 13.7
    set vssIn -13.9
    set vssOut -14.6
    set yzero [expr {-$vssOut}]

    # track rows, by the x1 half's net names
    set rows {
        A0 {tail on1 s sb sd q qbufb}
        A1 {x1 kqd}
        B0 {trimp inn on2 s rd qb}
        B1 {inp on1 sb}
        B2 {clk r}
        B3 {q}
        C0 {x1 on1 s sd q qbufb}
        C1 {on2 sb kqu}
    }
    foreach {row nets} $rows {
        foreach net $nets { dict set rowof [string index $row 0] $net $row }
    }

    # met3 spines
    set spine [dict create \
        clk $X(0) x1 [expr {$X(1) - 0.325}] x2 [expr {$X(1) - 0.325}] \
        inp [expr {$X(2) + 0.325}] inn [expr {$X(3) + 0.325}] \
        on1 [expr {$X(4) + 0.325}] on2 [expr {$X(5) - 0.325}] \
        s [expr {$X(5) + 0.325}] r [expr {$X(6) - 0.325}] \
        sb [expr {$X(6) + 0.325}] rb [expr {$X(6) + 0.325}] \
        rd [expr {$X(7) + 0.325}] sd [expr {$X(8) - 0.325}] \
        q [expr {$X(9) - 0.325}] qb [expr {$X(10) + 0.325}] \
        qbufb [expr {$X(11) + 0.325}] qbuf [expr {$X(11) + 0.325}]]
    set power [list vss [expr {$X(7) - 0.325}] vdd [expr {$X(8) + 0.325}] \
                   vss [expr {$X(1) + 0.325}] vdd [expr {$X(11) - 0.325}]]

    # devices of the x1 half: column, name, gate, left strip, right strip
    set nrow {
        1 XMa1 trimp x1 tail   2 XM1 inp tail x1    3 XMk2 inn x1 x1
        4 XM3 on2 x1 on1       5 XMsn on1 vss s     6 XMsbn s vss sb
        7 XMsdn sb vss sd      8 XMqd rd vss q      9 XMkqd2 sb q kqd
        10 XMkqd1 qb kqd vss   11 XMgn q vss qbufb
    }
    set prow {
        1 XMp3 clk x1 vdd      2 XMp1 clk on1 vdd   3 XMeq clk on1 on2
        4 XM5 on2 vdd on1      5 XMsp on1 vdd s     6 XMsbp s vdd sb
        7 XMsdp sb vdd sd      9 XMkqu2 r q kqu     10 XMkqu1 qb kqu vdd
        11 XMgp q vdd qbufb
    }
    set lower {XMa1 XMa2 XM1 XM2 XMk2 XMk1 XM3 XM4 XMsn XMrn XMsbn XMrbn
               XMsdn XMrdn XMqd XMbd XMkqd2 XMkbd2 XMkqd1 XMkbd1 XMgn XMfn
               XMp3 XMp4 XMp1 XMp2 XM5 XM6 XMsp XMrp XMsbp XMrbp XMsdp XMrdp
               XMkqu2 XMkbu2 XMkqu1 XMkbu1 XMgp XMfp XMqu XMbu}
    set width {XMa1 2 XM1 4 XMk2 2 XM3 3 XMsn 1.5 XMsbn 3 XMsdn 1 XMqd 2
               XMkqd2 0.42 XMkqd1 0.42 XMgn 1 XMp3 1 XMp1 2 XMeq 1 XM5 3
               XMsp 2 XMsbp 1 XMsdp 0.8 XMkqu2 0.42 XMkqu1 0.42 XMgp 2}

    # one generated cell per size, placed upright above the axis and
    # flipped below it
    set defs [dict create]
    set points {}
    set stubs {}
    set bridges {}
    foreach {type rowlist} [list nfet $nrow pfet $prow] {
        foreach {c name gate left right} $rowlist {
            set w [dict get $width $name]
            set key $type/$w
            if {![dict exists $defs $key]} {
                if {$type eq "nfet"} {
                    dict set defs $key [slicer_device_cell nfet $w 1 1 0]
                } else {
                    dict set defs $key [slicer_device_cell pfet $w 1 0 1]
                }
            }
            lassign [dict get $defs $key] def dy
            if {$type eq "nfet"} {
                set yc [expr {$yN + $w / 2.0}]
                set ypad [expr {$yN + $w + 0.275}]
                set yend $yN
            } else {
                set yc [expr {$yP - $w / 2.0}]
                set ypad [expr {$yP - $w - 0.32}]
                set yend $yP
            }
            foreach side {1 -1} {
                if {$side == 1} {
                    set inst $name
                    set g $gate ; set l $left ; set r $right
                    set orient 0
                } else {
                    if {$name eq "XMeq"} continue
                    set inst [lindex $lower [expr {[lsearch $lower $name] + 1}]]
                    set g [expr {[dict exists $swap $gate] ? [dict get $swap $gate] : $gate}]
                    set l [expr {[dict exists $swap $left] ? [dict get $swap $left] : $left}]
                    set r [expr {[dict exists $swap $right] ? [dict get $swap $right] : $right}]
                    set orient v
                }
                set yorigin [expr {$yzero + $side * ($yc - $dy)}]
                getcell $def $orient child 0 0 parent [expr {$X($c)}]um ${yorigin}um
                identify $inst
                select clear
                lappend stubs [list $side $type gate $g $X($c) $ypad 0.145]
                lappend stubs [list $side $type sd $l [expr {$X($c) - 0.22}] $yend 0.115]
                lappend stubs [list $side $type sd $r [expr {$X($c) + 0.22}] $yend 0.115]
                if {$l eq $r} { lappend bridges [list $side $type $l $X($c)] }
            }
        }
    }

    # pull-up drivers, two fingers of 4 um
    # The generator puts the two gate contacts at opposite ends, which boxes
    # in the middle strip. q leaves it on met2 to the keeper's strip, and the
    # outer vdd strips are joined on met2 as well.
    lassign [slicer_device_cell pfet 4 2 1 1] def dy
    foreach side {1 -1} inst {XMqu XMbu} gate {sb rb} {
        set yorigin [expr {$yzero + $side * ($yP - 2.0 - $dy)}]
        getcell $def [expr {$side == 1 ? 0 : "v"}] child 0 0 parent $X(8)um ${yorigin}um
        identify $inst
        select clear
        set ypad [expr {$yP - 4.32}]
        lappend stubs [list $side pfet gate $gate [expr {$X(8) - 0.24}] $ypad 0.145]
        lappend stubs [list $side pfet gate $gate [expr {$X(8) + 0.24}] [expr {$yP + 0.32}] 0.145 up]
        lappend stubs [list $side pfet sd vdd [expr {$X(8) - 0.48}] $yP 0.115]
        set yj [expr {$yzero + $side * ($yP - 1.5)}]
        slicer_via1 [expr {$X(8) - 0.48}] $yj
        slicer_via1 [expr {$X(8) + 0.48}] $yj
        slicer_paint metal2 [expr {$X(8) - 0.48}] [expr {$yj - 0.07}] [expr {$X(8) + 0.48}] [expr {$yj + 0.07}]
        set yj [expr {$yzero + $side * ($yP - 0.21)}]
        slicer_via1 $X(8) $yj
        slicer_via1 [expr {$X(9) - 0.22}] $yj
        slicer_paint metal2 $X(8) [expr {$yj - 0.07}] [expr {$X(9) - 0.22}] [expr {$yj + 0.07}]
    }

    # clocked tail on the axis, gate contacts at both ends
    lassign [slicer_device_cell nfet 4 1 1 1] def dy
    getcell $def child 0 0 parent $X(0)um [expr {$yzero - $dy}]um
    identify XMt
    select clear

    # stubs: each terminal to its track, a rail or the other row's gate
    set joined {}
    foreach stub $stubs {
        lassign $stub side type kind net x yend half up
        if {$kind eq "gate"} {
            set other [expr {$type eq "nfet" ? "pfet" : "nfet"}]
            foreach s2 $stubs {
                lassign $s2 side2 type2 kind2 net2 x2 yend2
                if {$side2 == $side && $type2 eq $other && $kind2 eq "gate" \
                        && $net2 eq $net && abs($x2 - $x) < 0.01} {
                    slicer_paint metal1 [expr {$x - $half}] [expr {$yzero + $side * $yend}] \
                        [expr {$x + $half}] [expr {$yzero + $side * $yend2}]
                    dict set joined $side/$net/$x 1
                }
            }
        }
    }
    foreach stub $stubs {
        lassign $stub side type kind net x yend half up
        set upper [expr {$side == 1 ? $net : ([dict exists $swap $net] ? [dict get $swap $net] : $net)}]
        if {$net eq "vss"} {
            set ytarget 0.25
        } elseif {$net eq "vdd"} {
            set ytarget $railIn
        } else {
            if {$kind eq "gate" && $up ne "up"} {
                set channel B
            } elseif {$type eq "nfet"} {
                set channel A
            } else {
                set channel C
            }
            set ytarget $track([dict get $rowof $channel $upper])
            lappend points [list $side $channel $net $x]
            if {$kind eq "gate" && [dict exists $joined $side/$net/$x] && $type eq "pfet"} continue
            slicer_via1 $x [expr {$yzero + $side * $ytarget}]
        }
        if {$kind eq "gate" && [dict exists $joined $side/$net/$x]} continue
        slicer_paint metal1 [expr {$x - $half}] [expr {$yzero + $side * $yend}] \
            [expr {$x + $half}] [expr {$yzero + $side * $ytarget}]
    }

    # a dummy's two strips meet at their track
    foreach bridge $bridges {
        lassign $bridge side type net x
        set upper [expr {$side == 1 ? $net : [dict get $swap $net]}]
        set channel [expr {$type eq "nfet" ? "A" : "C"}]
        set y [expr {$yzero + $side * $track([dict get $rowof $channel $upper])}]
        foreach layer {metal1 metal2} {
            slicer_paint $layer [expr {$x - 0.22}] [expr {$y - 0.13}] [expr {$x + 0.22}] [expr {$y + 0.13}]
        }
    }

    # tail strip and vss strip of XMt
    foreach side {1 -1} {
        slicer_via1 [expr {$X(0) - 0.22}] [expr {$yzero + $side * $track(A0)}]
        lappend points [list $side A tail [expr {$X(0) - 0.22}]]
    }
    slicer_paint metal1 [expr {$X(0) + 0.105}] [expr {$yzero - 0.25}] $xright [expr {$yzero + 0.25}]
    slicer_tap psub [expr {$X(0) + 0.65}] [expr {$xright - 0.25}] $yzero

    # clock: both gate contacts of XMt, and the bottom edge
    foreach side {1 -1} {
        set y [expr {$yzero + $side * 2.275}]
        slicer_via1 $X(0) $y
        slicer_via2 $X(0) $y
    }
    slicer_via2 $X(0) 0.17
    slicer_paint metal2 [expr {$X(0) - 0.185}] 0 [expr {$X(0) + 0.185}] 0.31

    # ports on the edges
    foreach {net channel side} {inp B 1 inn B -1 trimp B 1 trimn B -1} {
        lappend points [list $side $channel $net 0]
    }
    foreach {net channel side} {q B 1 qb B -1 qbufb A 1 qbuf A -1} {
        lappend points [list $side $channel $net $xright]
    }

    # spines land on every track of their net
    foreach point $points {
        lassign $point side channel net x
        if {[dict exists $spine $net]} {
            lappend points [list $side $channel $net [dict get $spine $net]]
        }
    }

    # tracks
    set spans [dict create]
    foreach point $points {
        lassign $point side channel net x
        set key [list $side $channel $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] lo hi
            dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    set spineys [dict create]
    dict for {key span} $spans {
        lassign $key side channel net
        lassign $span lo hi
        set upper [expr {$side == 1 ? $net : ([dict exists $swap $net] ? [dict get $swap $net] : $net)}]
        set y [expr {$yzero + $side * $track([dict get $rowof $channel $upper])}]
        slicer_paint metal2 $lo [expr {$y - 0.07}] $hi [expr {$y + 0.07}]
        if {[dict exists $spine $net]} {
            slicer_via2 [dict get $spine $net] $y
            dict lappend spineys $net $y
        }
    }
    dict lappend spineys clk 0.17
    dict for {net ys} $spineys {
        set x [dict get $spine $net]
        slicer_paint metal3 [expr {$x - 0.17}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + 0.17}] [tcl::mathfunc::max {*}$ys]
    }

    # rails, taps and wells
    set ytop [expr {$yzero + $railOut}]
    slicer_paint metal1 0 [expr {$yzero + $railIn}] $xright $ytop
    slicer_paint metal1 0 [expr {$yzero - $railIn}] $xright [expr {$yzero - $railOut}]
    slicer_paint metal1 0 0 $xright [expr {$yzero + $vssIn}]
    set yvdd [expr {($railIn + $railOut) / 2.0}]
    set yvss [expr {($vssIn + $vssOut) / 2.0}]
    slicer_tap nsub 0.3 [expr {$xright - 0.3}] [expr {$yzero + $yvdd}]
    slicer_tap nsub 0.3 [expr {$xright - 0.3}] [expr {$yzero - $yvdd}]
    slicer_tap psub 0.3 [expr {$xright - 0.3}] [expr {$yzero + $yvss}]
    set ywell [expr {$yP - 4.4}]
    slicer_paint nwell 0 [expr {$yzero + $ywell}] $xright $ytop
    slicer_paint nwell 0 [expr {$yzero - $ywell}] $xright [expr {$yzero - $railOut}]
    foreach {net x} $power {
        if {$net eq "vdd"} {
            set ys [list [expr {$yzero + $yvdd}] [expr {$yzero - $yvdd}]]
        } else {
            set ys [list $yzero [expr {$yzero + $yvss}]]
        }
        foreach y $ys {
            slicer_via1 $x $y
            slicer_via2 $x $y
        }
        slicer_paint metal3 [expr {$x - 0.17}] [lindex $ys 0] [expr {$x + 0.17}] [lindex $ys 1]
    }

    # vss shields on both sides of each input spine, so that inp and inn see
    # the same neighbours and on1 does not couple into inn alone
    set yshield [expr {$track(B1) + 0.17}]
    foreach x [list [expr {$X(2) - 0.325}] [expr {$X(3) - 0.325}] [expr {$X(4) - 0.325}]] {
        slicer_via1 $x $yzero
        slicer_via2 $x $yzero
        slicer_paint metal3 [expr {$x - 0.17}] [expr {$yzero - $yshield}] \
            [expr {$x + 0.17}] [expr {$yzero + $yshield}]
    }

    # labels
    set ports [dict create]
    foreach {net side} {inp 1 inn -1 trimp 1 trimn -1} {
        set upper [expr {$side == 1 ? $net : [dict get $swap $net]}]
        set y [expr {$yzero + $side * $track([dict get $rowof B $upper])}]
        dict set ports $net [list metal2 0 [expr {$y - 0.07}] 0.3 [expr {$y + 0.07}]]
    }
    foreach {net channel side} {q B 1 qb B -1 qbufb A 1 qbuf A -1} {
        set upper [expr {$side == 1 ? $net : [dict get $swap $net]}]
        set y [expr {$yzero + $side * $track([dict get $rowof $channel $upper])}]
        dict set ports $net [list metal2 [expr {$xright - 0.3}] [expr {$y - 0.07}] $xright [expr {$y + 0.07}]]
    }
    dict set ports clk [list metal2 [expr {$X(0) - 0.185}] 0 [expr {$X(0) + 0.185}] 0.31]
    dict set ports vdd [list metal1 0 [expr {$yzero + $railIn}] $xright $ytop]
    dict set ports vss [list metal1 0 0 $xright [expr {$yzero + $vssIn}]]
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

# summer rows of one half, from the axis outwards; the tap-1 wires reach the
# steering row first, and the DAC rows are stacked last
# The spines of the outputs and of the tap-1 steering sources stand next to the
# devices, each with empty slots (-) beside it to keep the met3 coupling low.
set spine_nets {t1s vdd ibias sp sn vbs sgnb1 s2 m2 s3 m3 - - sa1 - - sb1 - - m1 - outp - vss - outn}
set spines [dict create]
set k 0
foreach net $spine_nets {
    if {$net ne "-"} { dict set spines $net [expr {0.6 + 0.7 * $k}] }
    incr k
}

proc summer_rows {spines} {
    set rows {}

    # Complementary nets keep a track between them, because their coupling
    # counts twice in the differential load. The outputs have vss between
    # them where the row has it on that side, and empty tracks outside.
    set apart {{up outp} 0 {up vss} 1 {up outn} 2 {down dp} 0 {down dn} 2}

    # tap 1: split pair, then the steering quad at the right end, where the
    # tap-1 wires come in
    lappend rows [list rx_dfe_tap1 [draw_row rx_dfe_tap1 {
        {mp nfet 4 2 1 outp vdd m1}
        {mn nfet 4 2 1 outn vdd m1}
        {ap lvt 4 0.15 2 outp dp sa1}
        {an lvt 4 0.15 2 outn dn sa1}
        {bp lvt 4 0.15 2 outn dp sb1}
        {bn lvt 4 0.15 2 outp dn sb1}
    } $spines {dp dn} [concat $apart {{up sa1} 4 {up sb1} 6}]]]

    # main pair and degeneration
    lappend rows [list rx_dfe_pair [draw_row rx_dfe_pair {
        {m1 lvt 8 0.15 2 outn inp sp}
        {m2 lvt 8 0.15 2 outp inn sn}
        {rs res 1.41 2.2 sp sn}
    } $spines {inp inn} $apart] {inp vgap inn vgan}]

    # loads
    lappend rows [list rx_dfe_load [draw_row rx_dfe_load {
        {rlp res 2.85 6.1 vdd outp}
        {rln res 2.85 6.1 vdd outn}
    } $spines {} {{down outp} 0 {down outn} 2}]]

    # taps 2 and 3: steering quads and split pairs next to the spines, then sign select
    foreach tap {2 3} {
        lappend rows [list rx_dfe_tap$tap [draw_row rx_dfe_tap$tap [string map [list @ $tap] {
            {ap lvt 1.5 0.15 2 outp dp@ sa@}
            {an lvt 1.5 0.15 2 outn dn@ sa@}
            {bp lvt 1.5 0.15 2 outn dp@ sb@}
            {bn lvt 1.5 0.15 2 outp dn@ sb@}
            {mp nfet 1 0.5 1 outp vdd m@}
            {mn nfet 1 0.5 1 outn vdd m@}
            {sa nfet 4 0.15 1 sa@ sgnb@ s@}
            {sb nfet 4 0.15 1 sb@ t@s s@}
            {inn nfet 0.42 0.15 1 sgnb@ t@s vss}
            {inp pfet 0.84 0.15 1 sgnb@ t@s vdd}
        }] $spines [list t${tap}s dp$tap dn$tap] $apart]]
    }

    # tails and bias diode, each tail in two pieces to keep the rows short
    lappend rows [list rx_dfe_tailp [draw_row rx_dfe_tailp {
        {tpa nfet 17 1 17 sp ibias vss}
        {tpb nfet 16 1 16 sp ibias vss}
    } $spines {}]]
    lappend rows [list rx_dfe_tailn [draw_row rx_dfe_tailn {
        {tna nfet 17 1 17 sn ibias vss}
        {tnb nfet 16 1 16 sn ibias vss}
        {bias nfet 3 1 3 ibias ibias vss}
    } $spines {}]]

    # tap-1 source bias, a stacked diode of the unit sources' shape, and the sign inverter
    lappend rows [list rx_dfe_tap1bias [draw_row rx_dfe_tap1bias {
        {rn nfet 4.36 1 4 rg ibias vss}
        {rd1 nfet 8.64 1 4 vbs vbs rds}
        {rd2 nfet 8.64 1 4 rds vbs vss}
        {rp1 pfet 8 1 2 rg rg vdd}
        {rp2 pfet 8 1 2 vbs rg vdd}
        {inn nfet 0.42 0.15 1 sgnb1 t1s vss}
        {inp pfet 0.84 0.15 1 sgnb1 t1s vdd}
    } $spines {}]]

    # tap-1 unit cell, which decodes the sign itself; its switches sit next
    # to the spines, so that sa1, sb1 and m1 stay short
    set dac1 [draw_row rx_dfe_dac1 {
        {a nfet 0.42 0.15 1 sa1 ea x}
        {b nfet 0.42 0.15 1 sb1 eb x}
        {off nfet 0.42 0.15 1 m1 cb x}
        {src nfet 2.16 1 1 x vbs xs}
        {src2 nfet 2.16 1 1 xs vbs vss}
        {inn nfet 0.42 0.15 1 cb c vss}
        {an1 nfet 0.42 0.15 1 ea cb vss}
        {an2 nfet 0.42 0.15 1 ea t1s vss}
        {bn1 nfet 0.42 0.15 1 eb cb vss}
        {bn2 nfet 0.42 0.15 1 eb sgnb1 vss}
        {inp pfet 0.84 0.15 1 cb c vdd}
        {ap1 pfet 0.84 0.15 1 pa cb vdd}
        {ap2 pfet 0.84 0.15 1 ea t1s pa}
        {bp1 pfet 0.84 0.15 1 pb cb vdd}
        {bp2 pfet 0.84 0.15 1 eb sgnb1 pb}
    } $spines {c} {{up sa1} 0 {up sb1} 2 {up m1} 4}]
    for {set k 0} {$k < 15} {incr k} { lappend rows [list rx_dfe_dac1 $dac1 [list c t1c$k]] }

    # tap-2 and tap-3 unit cells side by side
    set dac23 [draw_row rx_dfe_dac23 {
        {src2 nfet 1.12 1 1 x2 ibias vss}
        {on2 nfet 0.42 0.15 1 s2 c2 x2}
        {off2 nfet 0.42 0.15 1 m2 cb2 x2}
        {inn2 nfet 0.42 0.15 1 cb2 c2 vss}
        {inp2 pfet 0.84 0.15 1 cb2 c2 vdd}
        {inp3 pfet 0.84 0.15 1 cb3 c3 vdd}
        {inn3 nfet 0.42 0.15 1 cb3 c3 vss}
        {off3 nfet 0.42 0.15 1 m3 cb3 x3}
        {on3 nfet 0.42 0.15 1 s3 c3 x3}
        {src3 nfet 1.12 1 1 x3 ibias vss}
    } $spines {c2 c3}]
    for {set k 0} {$k < 15} {incr k} { lappend rows [list rx_dfe_dac23 $dac23 [list c2 t2c$k c3 t3c$k]] }
    return $rows
}

# One half: the data slicer on the axis side, then the summer rows stacked
# above it. Returns the pins in the half's coordinates.
proc draw_half {rows spines} {
    set slicer ""
    set slicer [draw_slicer]
    cellname create rx_dfe_half
    load rx_dfe_half
    set pins [dict create]
    set reach [dict create]
    set right 0.0

    # data slicer
    set y 1.0
    set x0 [expr {[lindex [lsort -real [dict values $spines]] end] + 1.0}]
    if {$slicer ne ""} {
        box values 0 0 0 0
        getcell rx_dfe_slicer child 0 0 parent [um $x0] [um $y]
        set height 0.0
        set width 0.0
        dict for {net shape} $slicer {
            lassign $shape layer x1 y1 x2 y2
            set layer [string map {met m} $layer]
            dict set pins slicer_$net [list $layer [expr {$x1 + $x0}] [expr {$y1 + $y}] [expr {$x2 + $x0}] [expr {$y2 + $y}]]
            set height [expr {max($height, $y2)}]
            set width [expr {max($width, $x2)}]
        }
        dict set pins slicer_right [expr {$x0 + $width}]
        set y [expr {$y + $height + 1.0}]
    }

    # rows
    foreach row $rows {
        lassign $row cell info names
        set bottom [dict get $info bottom]
        set top [dict get $info top]
        box values 0 0 0 0
        getcell $cell child 0 [um $bottom] parent 0 [um $y]
        set shift [expr {$y - $bottom}]
        dict for {net at} [dict get $info pins] {
            lassign $at px py
            set name $net
            if {[dict exists $names $net]} { set name [dict get $names $net] }
            dict set pins $name [list $px [expr {$py + $shift}]]
        }
        dict for {net ys} [dict get $info spines] {
            foreach ty $ys { dict lappend reach $net [expr {$ty + $shift}] }
        }
        set right [expr {max($right, [dict get $info right])}]
        dict set pins right_$cell [dict get $info right]
        set y [expr {$y + $top - $bottom}]
    }

    # slicer to spines: inputs on the summer outputs, rails on the supplies
    if {$slicer ne ""} {
        foreach {pin net} {inp outp inn outn} {
            lassign [dict get $pins slicer_$pin] layer x1 y1 x2 y2
            set py [expr {($y1 + $y2) / 2.0}]
            set sx [dict get $spines $net]
            if {$layer eq "m1"} { via1_at [expr {$x1 + 0.2}] $py h h }
            rect m2 $sx [expr {$py - 0.13}] [expr {$x1 + 0.33}] [expr {$py + 0.13}]
            via2_at $sx $py
            dict lappend reach $net $py
        }
        foreach {pin net} {vdd vdd vss vss} {
            lassign [dict get $pins slicer_$pin] layer x1 y1 x2 y2
            set py [expr {($y1 + $y2) / 2.0}]
            set sx [dict get $spines $net]
            rect $layer [expr {$sx - 0.2}] [expr {$py - 0.13}] [expr {$x1 + 0.5}] [expr {$py + 0.13}]
            if {$layer eq "m1"} { stack13 $sx $py } else { via2_at $sx $py }
            dict lappend reach $net $py
        }
    }

    # spines over the rows that use them; the shared ones run down to the axis
    set ends [dict create]
    dict for {net ys} $reach {
        set sorted [lsort -real $ys]
        set lo [lindex $sorted 0]
        set hi [lindex $sorted end]
        if {$net in {vdd vss t1s}} { set lo 0.0 }
        set sx [dict get $spines $net]
        rect m3 [expr {$sx - 0.15}] [expr {$lo - 0.2}] [expr {$sx + 0.15}] [expr {$hi + 0.2}]
        dict set ends $net [list $lo $hi]
    }
    save rx_dfe_half
    return [dict create pins $pins spines $ends right $right height $y]
}

# label a port on a small piece of metal drawn in the top cell
proc port_label {name layer x y} {
    if {$layer in {m3 m4}} { centred $layer $x $y 0.3 0.4 } else { centred $layer $x $y 0.26 0.26 }
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# a right-hand row pin to a met4 line at x
proc pin_to_m4 {px py x} {
    via1_at $px $py h h
    rect m2 [expr {$px - 0.18}] [expr {$py - 0.13}] [expr {$x + 0.19}] [expr {$py + 0.13}]
    via2_at $x $py h
    centred m3 $x $py 0.5 0.5
    via3_at $x $py
}

# The top cell: the even half above the axis, the odd half mirrored below it.
proc draw_top {half spines gap} {
    cellname create rx_dfe
    load rx_dfe
    box values 0 0 0 0
    getcell rx_dfe_half child 0 0 parent 0 [um $gap]
    getcell rx_dfe_half v child 0 0 parent 0 [um [expr {-$gap}]]
    set pins [dict get $half pins]
    set ends [dict get $half spines]

    # supplies and the tap-1 sign cross the axis on their spines
    foreach net {vdd vss t1s} {
        set sx [dict get $spines $net]
        lassign [dict get $ends $net] lo hi
        rect m3 [expr {$sx - 0.15}] [expr {-$gap - 0.2}] [expr {$sx + 0.15}] [expr {$gap + 0.2}]
        port_label $net m3 $sx 0.0
    }

    # per-half outputs and bias on their spines
    foreach {net even odd} {outp sep sop outn sen son ibias ib_sum0 ib_sum1} {
        set sx [dict get $spines $net]
        lassign [dict get $ends $net] lo hi
        set y [expr {($lo + $hi) / 2.0 + $gap}]
        port_label $even m3 $sx $y
        port_label $odd m3 $sx [expr {-$y}]
    }

    # shared inputs and codes on met4 lines from one half to the other
    set shared {vgap vgan t2s t3s}
    for {set k 0} {$k < 15} {incr k} { lappend shared t1c$k t2c$k t3c$k }
    set x [expr {[dict get $half right] + 2.0}]
    foreach net $shared {
        lassign [dict get $pins $net] px py
        set ye [expr {$py + $gap}]
        pin_to_m4 $px $ye $x
        pin_to_m4 $px [expr {-$ye}] $x
        rect m4 [expr {$x - 0.15}] [expr {-$ye - 0.2}] [expr {$x + 0.15}] [expr {$ye + 0.2}]
        port_label $net m4 $x 0.0
        set x [expr {$x + 0.9}]
    }

    # tap-2 and tap-3 decisions of each half
    foreach {pin even odd} {dp2 t2e t2o dn2 t2eb t2ob dp3 t3e t3o dn3 t3eb t3ob} {
        lassign [dict get $pins $pin] px py
        port_label $even m1 $px [expr {$py + $gap}]
        port_label $odd m1 $px [expr {-$py - $gap}]
    }

    # data slicers: clocks, trims and buffered outputs
    if {[dict exists $pins slicer_clk]} {
        foreach {pin even odd} {clk ckd ckdb trimp tr_de_p tr_do_p trimn tr_de_n tr_do_n qbuf db_e db_o qbufb dbb_e dbb_o} {
            lassign [dict get $pins slicer_$pin] layer x1 y1 x2 y2
            set px [expr {($x1 + $x2) / 2.0}]
            set py [expr {($y1 + $y2) / 2.0}]
            port_label $even $layer $px [expr {$py + $gap}]
            port_label $odd $layer $px [expr {-$py - $gap}]
        }

        # tap-1 wires: each slicer's latch outputs to the other half's steering quad
        # Two pairs with a wide gap between them, each pairing a wire of one
        # half with a wire of the other half that runs beside it for the same
        # length, so that no wire runs beside its complement and the
        # complements see alike neighbours.
        set x [expr {max([dict get $pins slicer_right] + 0.9, [dict get $pins right_rx_dfe_tap1] + 0.5)}]
        foreach {from to sign} {q dp -1 qb dn 1 q dp 1 qb dn -1} {
            if {$from eq "q" && $sign == 1} { set x [expr {$x + 1.6}] }
            lassign [dict get $pins slicer_$from] layer x1 y1 x2 y2
            set qy [expr {-$sign * (($y1 + $y2) / 2.0 + $gap)}]
            lassign [dict get $pins $to] px py
            set dy [expr {$sign * ($py + $gap)}]
            rect m2 [expr {$x2 - 0.3}] [expr {$qy - 0.07}] [expr {$x + 0.2}] [expr {$qy + 0.07}]
            via2_at $x $qy h
            rect m3 [expr {$x - 0.15}] [expr {min($qy, $dy) - 0.2}] [expr {$x + 0.15}] [expr {max($qy, $dy) + 0.2}]
            via2_at $x $dy h
            rect m2 [expr {$px - 0.18}] [expr {$dy - 0.13}] [expr {$x + 0.2}] [expr {$dy + 0.13}]
            via1_at $px $dy h h
            set x [expr {$x + 0.8}]
        }
    }
    save rx_dfe
}

# build
set rows [summer_rows $spines]
set half [draw_half $rows $spines]
draw_top $half $spines 2.0
load rx_dfe
select top cell
port makeall
save rx_dfe
if {[string match *.gds $dfe_out]} {
    gds write $dfe_out
}
