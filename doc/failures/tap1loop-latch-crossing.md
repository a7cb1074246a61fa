# Tap-1 loop missed 545 ps at the slow corners

The `tap1_loop` bench (schematic) took 586 ps at ss_cold and 604 ps at ss_hot from the data clock edge to the odd summer within one LSB, and 476 ps at tt. The slicer part, from the clock to the later of q and qb, was 316 and 307 ps, inside the 350 ps booked for the StrongARM and the SR latch. The summer part took 273 and 306 ps against the 120 ps booked. With the earlier summer (6 um tap-1 steering devices) the loop took 571 and 597 ps.

The SR latch pulls each output down one inverter earlier than it pulls the other up (pull-downs from s and r, pull-ups from sb and rb), so q and qb cross near 0.5 V at ss_cold. For about 60 ps both tap-1 steering devices are off and the tap's common source falls from 0.83 to 0.44 V. The summer output first stalls near zero and then overshoots its final value by 94 mV (13 LSB), because the source node recovers through the one device that is on. The rest decays with the output's own time constant of about 45 ps.

Latch changes tried in the bench on a local copy of `rx_slicer`, so that the rising output leads:

| Change | Summer | ss_cold | ss_hot |
|---|---|---|---|
| pull-ups 6 um, pull-downs 0.84 um (crossing near 1.05 V) | 6 um steering | 511 ps | 560 ps |
| pull-ups 6 um, 2 um pull-downs driven through one more inverter (from sb and rb) | 6 um steering | 511 ps | 535 ps |
| as above | 10 um steering | 519 ps | 551 ps |
| as above, pull-ups 8 um (two fingers), sb and rb inverters' nfets 2 um | 10 um steering | 480 ps | 507 ps |

The last one closes the loop at both slow corners with 38 ps to spare.

Fix, now in `rx_slicer` and `rx_summer`: each latch output has an 8 um two-finger pull-up driven from sb or rb (whose nfets are 3 um), and its pull-down is driven through one more weak inverter, so the rising output is near vdd before the other falls and one tap-1 steering device always carries the DAC current. Because the source no longer collapses, the tap-1 steering devices went down to 4 um, which also lightens the latch's load. Each StrongARM input has a half-width dummy on the opposite drain node to cancel, to first order, the differential kick on the summer output.

`signoff sim signoff/nipe.toml tap1_loop --corner ss_cold,ss_hot` (schematic) then gave 370 ps at ss_cold and 397 ps at ss_hot against 545 ps, with no wrong decision. The same change kept the slicer's trimmed offset at 2.03 mV worst over 20 samples at tt and the tap-1 rows (range 108 to 112 mV, step at most 7.5 mV, monotonic) at the five corners (`signoff sim signoff/nipe.toml slicer tap1`).
