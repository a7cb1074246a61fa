# Trim DAC step across zero with the fixed source

Code zero is balanced only as well as the fixed 63-unit source matches the sum of the bits, and the sign flips that error, so the step across zero carries twice the mismatch of 126 units. With the 0.5/8 um unit the worst step over 20 mismatch seeds at tt reached 10.8 mV against 10.0 mV for the previous half-cell DAC (DC code sweeps of the schematic).

Every unit, the bias diode included, is now 0.71/11.3 um, with the same W/L and twice the area. Over the same 20 seeds the steps span 6.6 to 9.7 mV at tt and 6.2 to 10.0 mV at ss_cold, against 5.3 to 10.0 mV and 4.8 to 10.2 mV for the previous DAC.

Figures in this note: schematic, the trim DAC's own step and settling decks, which were not committed, and the `slicer` bench (`benches/slicer.sp`) or a copy of it under change, run while the block was designed, on the netlist of that time (before and after the fix); those runs' logs were not kept.
