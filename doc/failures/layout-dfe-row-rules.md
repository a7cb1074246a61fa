# First DRC of the summer rows

The first Magic DRC of one unit-cell row of tap 2 gave 21 errors and the first of a whole half 332. Three causes, all in the row procedure of `layout/rx_dfe.tcl`:

- Met2 spacing at 0.125 um between a source or drain via and the gate via below it, on the 0.42 um devices. The strip vias now sit 0.04 um above the diffusion's centre.
- Met1 area under 0.083 um^2 at the generator's top gate contact of every 0.15 um gate, which nothing connects. Each gets a 0.40 by 0.23 um met1 patch.
- N-well notches narrower than 1.27 um between neighbouring pfets, where the well that joins them covered only the rings and not the wells' corners beyond them. The joining well now spans the full height of both wells.

After these, the half had no Magic error (layout, Magic `drc(full)` in a scratch driver; the log was not kept).
