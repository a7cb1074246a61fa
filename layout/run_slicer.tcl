# Draws rx_dfe_slicer alone and checks it: Magic DRC, extraction, netgen LVS, wiring capacitance
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set out [file join $root build slicer]
file mkdir $out
source [file join $here slicer_part.tcl]

set ports [draw_slicer]
dict for {net place} $ports { puts "port $net $place" }
select top cell
lassign [box values] llx lly urx ury
puts [format "bbox %.3f %.3f %.3f %.3f um" [expr {$llx * 0.005}] [expr {$lly * 0.005}] \
    [expr {$urx * 0.005}] [expr {$ury * 0.005}]]

# Magic DRC
drc style drc(full)
drc check
drc catchup
puts "drc_count [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc_error $why ([llength $boxes])"
}

# GDS and extraction
cd $out
writeall force rx_dfe_slicer
gds write rx_dfe_slicer.gds
extract all
ext2spice lvs
ext2spice -o rx_dfe_slicer.spice
ext2spice cthresh 0
ext2spice -o rx_dfe_slicer_c.spice

# LVS against the schematic
catch {exec netgen -batch lvs "rx_dfe_slicer.spice rx_dfe_slicer" \
    "[file join $root blocks rx_slicer.spice] rx_slicer" \
    $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out > netgen.log 2>@1}
set result "no result"
set file [open lvs.out]
foreach line [split [read $file] \n] {
    if {[string match "Final result:*" $line]} { set result $line }
}
close $file
puts "lvs $result"

# wiring capacitance of the ports, ground and coupling together
set total [dict create]
set file [open rx_dfe_slicer_c.spice]
set top 0
foreach line [split [read $file] \n] {
    if {[string match ".subckt rx_dfe_slicer *" $line]} { set top 1 }
    if {!$top || ![string match C* $line]} continue
    lassign $line name a b value
    set value [string trimright $value f]
    foreach net [list $a $b] {
        set sum [expr {[dict exists $total $net] ? [dict get $total $net] : 0.0}]
        dict set total $net [expr {$sum + $value}]
    }
}
close $file
foreach net {inp inn q qb qbuf qbufb clk} {
    puts [format "wiring_fF %s %.2f" $net [expr {[dict exists $total $net] ? [dict get $total $net] : 0}]]
}
quit -noprompt
