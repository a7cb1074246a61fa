# Offset trim overshoot from the word pipeline

The first offset trim counted each slicer's ones over a window of four words and stepped its code at the end of the window. The words that arrive in the first three words of a window were still decided with the previous code, on their way through the deserialiser model, the gearbox and the word register. The loop therefore answered late and kept swinging over three codes instead of dithering between the two codes around the slicer's offset. The worst offset left after trim was 7.3 mV over the six slicers, where a trim that dithers between the two codes around each offset leaves at most 4 mV.

Fix: each trim window now has 3 settling words that are not counted and 2 counted words (`TRIM_WINDOW` = 0x32), 5 words an update, which keeps the 96 updates within the step's 512-word time-out. The worst offset left after trim fell to 3.6 mV, with the same slicer offsets and seed.

Figures in this note: model, the logic bench's 0 ppm start-up case on `tests/cases/blocks_tt.json` with the bench's slicer offsets, a local run of `logic/tb/runner.py` before and after the fix (the first on RTL that was never committed, the second on the RTL committed as d43c352).
