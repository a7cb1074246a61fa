# Tap-1 unit source lengthened to L = 2 moved its ratio with the corner

The tap-1 unit source (W = 1.12, L = 1) left the largest step 0.49 mV under 8 mV at ff_cold without mismatch, and its σVth of about 3.2 mV puts about 0.2 mV of spread on each step. To cut the spread, the source was first made one device of four times the area at the same W/L (W = 2.1, L = 2). The `tap1` bench then gave a largest step of 8.25 mV at ff_cold and 8.63 mV at ss_hot, against 7.51 and 7.26 mV before. The L = 2 device carries 10 to 19% more current than its W/L against the L = 1 bias diode, and by a different amount at each corner, so the step moved past its row.

The source is now two L = 1 devices in series (W = 2.16 each), which keeps the bias diode's channel length and has four times the area of a tap-2 cell. The `tap1` bench gives a largest step of 7.06 mV and a range of 105.1 mV at ff_cold, and 6.56 mV and 97.7 mV at ss_hot.

Figures in this note: schematic, `signoff sim signoff/nipe.toml tap1 --corner ff_cold` and `--corner ss_hot` on a local copy of `rx_summer` with each source, no mismatch.
