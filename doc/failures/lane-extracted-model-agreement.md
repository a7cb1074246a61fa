# Model against the lane on the extracted core at ss_hot

With the lane on the extracted DFE core, the model's summer eye at ss_hot came out well above the transistor lane's, and the row `model_agreement` (at most 20 %) missed there. The lane itself held every other row at all five corners.

| Run, layout | Lane eye at ss_hot, mVppd | Model eye, mVppd | Difference, % |
|---|---|---|---|
| run G, schematic core | 178.0 | 198.8 | 11.7 |
| run E2, slicer in two bands and the summer's first wiring pass (962ce98) | 169.5 | 204.9 | 20.9 |
| run E3, as drawn now (4f9c853) | 155.6 | 196.7 | 26.4 |

At the other corners the difference stayed between 2.4 and 10.3 % in runs E2 and E3. The likely cause is the tap-1 feedback. The model takes each tap's delay and rise time from decks on the schematic summer (`tap_dc_deck` in `benches/lanedecks.py`), whose decisions are ideal sources, while in the lane tap 1 passes through the drawn data slicer, its latch and the extracted summer. On the extracted core that path leaves 14.2 to 18.7 mV of the tap-1 step still to come when the other half samples at ss_hot, and 8.3 to 11.5 mV at ss_cold (`tap1_loop` of `signoff/rx_dfe.toml`, `doc/layout.md`), which the model does not see. This was not confirmed by a separate run.

Fix, not yet made: the tap delay and rise time of tap 1 should come from the extracted core's own loop, for example from the core's tap-1 loop bench at each corner, so that the model carries the late feedback. The better fix is the loop itself, which misses its 545 ps on the extracted core.

Figures in this note: lane bench on the extracted core (`signoff sim signoff/nipe.toml lane --corner ss_hot`, runs E2 and E3 in `doc/datasheet.md`), the model from the same runs' block measurements, and the schematic lane of run G.
