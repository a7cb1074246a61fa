# Lane operating point lost at ff_cold with a looser reltol

With the lane transient at a 20 ps step and `.options reltol=2e-3 trtol=14`, the lane bench stopped at ff_cold after the whole transient had run: "ngspice failed (0): Warning: singular matrix: check node xlane.xdes_e.xfe.mb" (`signoff sim signoff/nipe.toml lane --corner ff_cold` on commit c26c736, 1748 CPU s). The same settings ran clean at tt, ss_cold and ff_hot.

Cause: the operating point. With `reltol=2e-3` the lane's initial transient solution at ff_cold failed dynamic and true gmin stepping and met a singular matrix in source stepping, which then completed. The bench counts a singular matrix as a failed run unless a transient operating point finishes after it, so the run failed. The same deck as a plain `op`, with `reltol=2e-3` and `trtol=14`, failed gmin and source stepping outright, and with `trtol=14` alone true gmin stepping completed in 68 CPU s (the run's deck, rerun by hand with its kit header and netlists).

Fix: `LANE_OPTIONS` keeps only `trtol=14`, which loosens the truncation-error bound as far as `reltol=2e-3` did and leaves the Newton tolerance and the operating point alone (commit 8d467f4).
