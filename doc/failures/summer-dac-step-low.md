# DAC step 11% below I x R

The first sized DAC (9.3 uA cells from 1.4 um devices, a 4 um bias diode, 840 ohm loads) gave 6.26 mV steps instead of 7 mV, and a tap-1 range of 89 mV at tt against the 90 mV row.

Two causes added up. The narrow cells ran 4% below their width ratio to the wider diode, and the output conductance of the short main pair and split pair (L = 0.15) shunted the loads by about 7%. The diode, cells and tails now use 1 um fingers of the same length, the split pair is 0.5 um long, and the cell is 1.12 um wide to put the step at 7.3 mV.

Figures in this note: schematic, the `tap1` bench (`benches/tap1.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
