# Draws rx_dfe_slicer alone and checks it: Magic DRC, GDS and extraction into build/slicer
set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build slicer]
file mkdir $out
source [file join $here slicer_part.tcl]

set ports [draw_slicer]
dict for {net place} $ports { puts "port $net $place" }
select top cell
puts "size [box width] x [box height] internal units"

drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "drc_count $count"
foreach {why boxes} [drc listall why] {
    puts "drc_why $why [llength $boxes] [lrange $boxes 0 2]"
}

cd $out
writeall force rx_dfe_slicer
gds write rx_dfe_slicer.gds
extract all
ext2spice lvs
ext2spice -o rx_dfe_slicer.spice
ext2spice cthresh 0
ext2spice -o rx_dfe_slicer_c.spice
quit -noprompt
