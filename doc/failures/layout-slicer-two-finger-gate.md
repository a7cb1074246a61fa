# Boxed-in drain of the two-finger pull-ups

The pull-ups `XMqu` and `XMbu` are two fingers of 4 um at L = 0.15 um. At this length the kit's generator cannot place both gate contacts on one side, so it puts one finger's contact at each end of the device. The middle strip, which is the output q or qb, then has a gate contact beyond both of its ends, and a met1 stub from it would short to the gate. The right-hand vdd strip is blocked the same way at one end.

The middle strip now leaves on met2, through a via inside the device, to the neighbouring keeper's strip on the same net, and the two vdd strips are joined on met2 inside the device. Both gate contacts are wired to sb (or rb), one in channel B and one in channel C, because the generator does not join the two fingers' poly.

Figures in this note: none. The generated cell was read before drawing, and Magic DRC and netgen LVS of the finished cell are clean (layout, `layout/run_slicer.tcl`).
