# Summer resistors extracted as generic poly

An early LVS of one summer half, written to GDS by a test driver of its own, found every MOS device but no `res_high_po`: the loads and the degeneration came out as `res_generic_po`, so the ports `outp`, `outn` and `vdd` each lacked resistor ends. The GDS had no `rpm` layer (86/20) in the resistor cells, although a single resistor written alone had it.

Cause: the driver had run Magic's DRC before writing the GDS. Loading the DRC style changes the CIF style that the GDS writer uses, and that style does not make `rpm`. Without it the poly resistor is read back as generic poly.

Fix: `layout/rx_dfe.tcl` writes the GDS straight after drawing and runs no DRC of its own, since signoff runs Magic's and KLayout's. With the GDS from `make layout`, LVS of `rx_dfe` matches with all six resistors (layout, `signoff run signoff/rx_dfe.toml --only drc,lvs`).
