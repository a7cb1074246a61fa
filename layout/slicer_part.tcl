# StrongARM data slicer rx_slicer as the Magic cell rx_dfe_slicer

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
