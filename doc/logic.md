# Receive logic

`rx_logic` brings the lane up and keeps it adapted. It takes the data, edge and error bytes of the three deserialisers, pairs them into 16-bit words on the word clock and runs a start-up sequencer, one sign-sign LMS engine for gain, taps and slicer offsets, and a bang-bang CDR. Every code leaves it as the unit-weighted wires that `rx_lane` takes. A register port reads every code back and drives the PRBS checker and the eye scanner. The RTL is in `logic/`, one module a file, and the testbench is in `logic/tb/`.

| Module | Clock | Does |
|---|---|---|
| `rx_gearbox` | ck4, ck8 | captures the three bytes on ck4 rising and pairs two loads into a word |
| `rx_sequencer` | ck8 | reset synchroniser, start-up steps, time-outs, fault flags |
| `rx_lms` | ck8 | error threshold frames, blanking, offset trim, gain, taps, offset tracking |
| `rx_cdr` | ck8 | phase detector, proportional and integral paths, lock detector |
| `rx_wires` | ck8 | codes to wires, one step a word, a sign only at zero weight |
| `rx_prbs` | ck8 | PRBS7/15/31 generator and checker with error count |
| `rx_scan` | ck8 | eye scanner |
| `rx_regs` | ck8 | register block |
| `rx_logic` | both | top level |

## Clocks and words

`ck4` (200 MHz) and `ck8` (100 MHz) come from `rx_clkdiv`. Its counter runs on the data clock and `ck8` toggles as `ck4` rises, so every rising edge of `ck8` comes with a rising edge of `ck4`. The deserialisers launch their bytes on `ck4` falling and the gearbox captures them on `ck4` rising. On each rising edge of `ck8` the gearbox takes the two loads captured before it, the one on the `ck4` edge that came with the previous `ck8` edge (bits 7 to 0 of the word) and the one half a word later (bits 15 to 8). Bit 0 of a word is its earliest bit.

Nothing in the logic drives `rx_clkdiv`. `por_n` resets the divider at once, which stops both clocks, and clears the logic's reset synchroniser asynchronously. After `por_n` rises the divider restarts on the data clock and the logic leaves reset two `ck8` edges later. The gearbox has no reset, so the first three words after reset are not used.

### Which byte positions carry which half

The even half is the data slicer clocked on the data clock's `ck` (pin `de` of the data and error deserialisers). In `rx_deser` the even decision is retimed on `ckb` into the first rank (`t2e`), moved on `ck` into the tap-3 flip-flop `t3o`, and its complement `t3ob` feeds the shift register that fills `q6`, `q4`, `q2` and `q0`. The odd decision goes through `t2o` into the register behind `q7`, `q5`, `q3` and `q1`. So in the data and error bytes the even half sits at `q0`, `q2`, `q4` and `q6` and the odd half at `q1`, `q3`, `q5` and `q7`, and in a word the even half is at the even bit positions. The `deser` bench, which sends the even bits on `de`, found its bytes starting at bit 12 with no byte error (schematic, `signoff sim signoff/nipe.toml deser --corner tt` on commit 4b3b24f), so `q0` holds an even bit there too.

The edge deserialiser takes the odd edge slicer at `de` and the even one at `do`. Edge bit `q[k]` is the edge between bits k - 1 and k, so at even positions it comes from the odd edge slicer and at odd positions from the even one.

With `rswap` set, `rx_scanmux` swaps the even and odd error decisions before the error deserialiser, so error bit k holds the error decision of bit k - 1, taken by the slicer of the other half. The scanner realigns the error word by one bit, after which error bit k is again the decision of bit k from its own half.

## Start-up sequence

The step is in `STATUS[2:0]` and on the `step` pins. Each step runs the loops in its row until its end condition. A step that ends on its time-out, or that leaves a code at a rail, sets a sticky fault flag, and the sequence goes on.

| Step | Code | Mute | Loops | Ends | Time-out (words) | Fault flag (bit of `FAULTS`) |
|---|---|---|---|---|---|---|
| reset | 0 | on | none | synchroniser released | | |
| offset trim | 1 | on | offsets, all six slicers | 96 updates | 512 | a trim code at ±63 (0 to 5), time-out (6) |
| unmute | 2 | off | none | 64 words | | |
| CDR lock | 3 | off | CDR | lock declared | 2048 | time-out (7) |
| gain | 4 | off | CDR, gain | 512 words with error samples in use | 1024 | gain at 0 or 15 (8), time-out (10) |
| taps | 5 | off | CDR, gain, taps | 1024 words with error samples in use | 2048 | a tap at ±15 (9), time-out (10) |
| tracking | 6 | off | all, gain and tap limits 4 times slower, offset tracking | never | | any code at a rail (11) |

With the defaults the trim takes 96 updates of 5 words, and the lane reached tracking 2326 to 2438 words (23 to 24 µs) after reset in the logic bench (model, run L1 below).

## Adaptation

All loops are sign-sign: a code collects votes of +1 and -1 and steps by one when their sum reaches the loop's limit, after which the sum starts again from zero. The limit is the step size.

**Offset trim.** With the VGA muted each slicer should see zero. The engine counts each slicer's ones over a window and steps its code up when ones are the majority (the threshold sits below zero) and down when zeros are. A window is 3 words that are not counted, because they still hold decisions made with the previous code on their way through the deserialiser and gearbox, and 2 counted words, 16 decisions of each slicer (`TRIM_WINDOW`). The trim ends after 96 updates, so a residual of live far-end data through the mute averages out instead of stopping the search. Codes move by one a window, so 96 updates reach every code from zero.

**Error thresholds.** After the trim the error slicers' thresholds alternate between +dLev and -dLev in frames of 256 words (`FRAME_WORDS`, never fewer). Each error slicer's code on the wires is its own trim plus the frame's threshold, held within ±63. Error samples are not used for 16 words after every threshold change, which covers the trim DAC's settling and the words still in flight. Only samples whose data decision has the frame's sign are used: ones in a +dLev frame and zeros in a -dLev frame.

**Gain and taps.** With e = +1 when the error slicer reads above its threshold and d = ±1 the data decisions, the gain votes -e·d[n] and tap k votes e·d[n-k], summed over the usable samples of a word. The gain therefore settles where the level of ones and of zeros is dLev (32 codes, 128 mV), and each tap where its post-cursor is cancelled. Votes are registered, so the loops act one word after the word they come from.

**Offset tracking.** In tracking the sum of e over a pair of frames, taken separately for each half, tells whether the midpoint of the two levels lies above the error slicer's zero. At the end of each pair, if that sum has reached `OFFSET_LIMIT`, the data and error trims of that half both step by one towards the midpoint. Each edge slicer counts its edge samples over the transitions it sees, +1 for a one and -1 for a zero. With the CDR balancing early against late votes, equal ones and zeros mean that rising and falling transitions cross the edge slicer's threshold at the same instant, so the edge trim steps towards that balance.

| Limit | Register | Default |
|---|---|---|
| gain | `GAIN_LIMIT` | 32 votes (128 in tracking) |
| taps | `TAP_LIMIT` | 32 votes (128 in tracking) |
| midpoint and edge offsets | `OFFSET_LIMIT` | 512 votes |
| tracking slow-down | `TRACK_SHIFT` | limits shifted left by 2 |

## CDR

For every transition in a word, the edge sample votes early when it equals the bit before the transition and late when it equals the bit after. The word's vote is the sign of early minus late. The integral register adds Ki times the vote, and a phase accumulator adds Kp times the vote plus the integral. Both carry 12 fraction bits (4096 is one PI code), and the PI code steps by one whenever the accumulator passes a whole code, at most one code a word. The defaults are Kp = 1024 (a quarter code a vote) and Ki = 2 (`CDR_GAINS`). At 100 ppm the phase moves 0.051 codes a word, which the integral carries as about ±209.

Lock is judged over windows of 64 words. The window passes when the early and late counts differ by no more than a quarter of their sum, at least 64 transitions were seen, and the phase's residual after the integral path's prediction (the phase moved less the sum of the integral's contributions) stayed within ±2 codes throughout. A fixed window around the code would fail at 100 ppm, where the code itself moves 3.3 codes in 64 words. The lock status is updated at the end of every window.

The edge PI code is the data code plus 16 and the error PI code is the data code plus the scanner's offset, 0 in traffic.

## Wires

Every wire is a flip-flop of its own in `rx_wires`, so a code step toggles its wires without decoding glitches. Each applied code follows its target by at most one step a word.

| Code | Wires | Rule |
|---|---|---|
| gain G | `g0` to `g14` | G wires asserted from `g0` up |
| tap k | `tks`, `tkc0` to `tkc14` | magnitude as a thermometer from `tkc0` up, sign 1 for a negative code; the sign changes only in a word when the magnitude is zero, so a change of sign takes a word at zero |
| trim of each slicer | `ode`, `odo`, `ore`, `oro`, `oee`, `oeo` | bit 6 the sign (1 = negative), bits 5 to 0 the magnitude, never a negative zero |
| PI data, edge, error | `pdc0..15`, `pdsi`, `pdsq` and likewise `pe`, `pr` | as `doc/interfaces.md` gives them |
| mute, rswap | `mute`, `rswap` | from the sequencer and the scanner |

Note that at the quadrant boundaries of the PI (15 to 16, 31 to 32, 47 to 48, 63 to 0) the code toggles two wires in the same word: the cell that empties or fills a phase and the sign of the phase whose weight is zero at the boundary code. Either order of arrival leaves the phase within one code, and the `pi_step` bench covers these steps with skew between the two wires.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `ck4` | in | 1 | byte clock from `rx_clkdiv` |
| `ck8` | in | 1 | word clock from `rx_clkdiv` |
| `por_n` | in | 1 | power-on reset, asynchronous assertion |
| `qd`, `qe`, `qr` | in | 8 each | data, edge and error bytes from `rx_deser` |
| `reg_addr` | in | 8 | register address |
| `reg_wdata` | in | 32 | write data |
| `reg_write` | in | 1 | write strobe, one `ck8` cycle |
| `reg_rdata` | out | 32 | read data, registered one `ck8` cycle after the address |
| `mute` | out | 1 | VGA mute |
| `g` | out | 15 | VGA gain cells |
| `t1s`, `t2s`, `t3s` | out | 1 each | tap signs |
| `t1c`, `t2c`, `t3c` | out | 15 each | tap cells |
| `ode`, `odo`, `ore`, `oro`, `oee`, `oeo` | out | 7 each | trim DAC codes of the data, error and edge slicers, even and odd |
| `pdc`, `pec`, `prc` | out | 16 each | PI cell selects, data, edge and error |
| `pdsi`, `pdsq`, `pesi`, `pesq`, `prsi`, `prsq` | out | 1 each | PI signs |
| `rswap` | out | 1 | retiming swap of the error decisions |
| `step` | out | 3 | start-up step |
| `locked` | out | 1 | CDR lock |
| `fault` | out | 1 | any fault flag |
| `prbs_pattern` | out | 16 | PRBS generator word, bit 0 first, for a loopback transmitter |

Bit i of a vector port drives the pin NAMEi of `rx_lane`.

## Registers

All registers are 32 bits at word addresses. Codes are two's complement where signed.

| Address | Name | Access | Fields (reset value) |
|---|---|---|---|
| 0x00 | `ID` | R | 0x4E495045 |
| 0x01 | `CONTROL` | RW | 0 CDR enable (1), 1 gain enable (1), 2 taps enable (1), 3 offsets enable (1), 4 freeze gain, taps and offsets (0), 9:8 PRBS order, 0 = 7, 1 = 15, 2 = 31 (0), 12 scan enable (0) |
| 0x02 | `COMMAND` | W | 0 start a scan point, 1 clear the PRBS counts |
| 0x03 | `STATUS` | R | 2:0 step, 4 CDR locked, 5 PRBS checker locked, 6 scan busy, 7 scan done, 8 scanner active, 9 any fault, 10 error threshold at +dLev |
| 0x04 | `FAULTS` | R, write 1 to clear | 5:0 trim code at ±63 (data even, data odd, error even, error odd, edge even, edge odd), 6 trim time-out, 7 CDR lock time-out, 8 gain at a rail, 9 tap at a rail, 10 gain or tap step time-out, 11 code at a rail in tracking |
| 0x08 | `GAIN` | R | 3:0 gain code |
| 0x09 | `TAPS` | R | 4:0 tap 1, 12:8 tap 2, 20:16 tap 3 |
| 0x0A | `TRIM_DATA` | R | 6:0 even, 14:8 odd |
| 0x0B | `TRIM_ERROR` | R | 6:0 even, 14:8 odd, the error slicers' own trims |
| 0x0C | `TRIM_EDGE` | R | 6:0 even, 14:8 odd |
| 0x0D | `ERROR_CODES` | R | 6:0 even, 14:8 odd, whole codes on the wires |
| 0x0E | `PI` | R | 5:0 data, 13:8 edge, 21:16 error |
| 0x0F | `CDR_INTEGRAL` | R | integral, 4096 = one code a word |
| 0x10 | `DLEV` | RW | 5:0 dLev in trim codes (32) |
| 0x11 | `GAIN_LIMIT` | RW | 11:0 (32) |
| 0x12 | `TAP_LIMIT` | RW | 11:0 (32) |
| 0x13 | `OFFSET_LIMIT` | RW | 11:0 (512) |
| 0x14 | `TRACK_SHIFT` | RW | 1:0 (2) |
| 0x15 | `TRIM_WINDOW` | RW | 3:0 counted words (2), 7:4 settling words (3) |
| 0x16 | `FRAME_WORDS` | RW | 11:0 (256, never fewer) |
| 0x17 | `CDR_GAINS` | RW | 11:0 Kp (1024), 23:16 Ki (2) |
| 0x18 | `PRBS_ERRORS` | R | bit errors counted while locked, saturating |
| 0x19 | `PRBS_WORDS` | R | words checked while locked |
| 0x1A | `SCAN_POINT` | RW | 5:0 phase offset in PI codes, 14:8 threshold in trim codes, 16 half (0 even) |
| 0x1B | `SCAN_BITS` | RW | bits to count (20000) |
| 0x1C | `SCAN_MISMATCHES` | R | error decisions that differ from the data decision |
| 0x1D | `SCAN_COUNTED` | R | bits counted, a multiple of 8 |
| 0x1E | `SCAN_STATE` | R | 5:0 error PI offset now, 8 `rswap` |
| 0x1F | `SCAN_ONES` | R | data ones among the bits counted |

A write takes effect on the `ck8` edge that samples `reg_write`. Commands and fault clears last one word.

## Eye scanner

Software drives the scanner through the registers. To measure one point:

1. write `SCAN_POINT` and `SCAN_BITS`,
2. set `CONTROL` bit 12 (scan enable), keeping the loop enables,
3. write 1 to `COMMAND`,
4. read `STATUS` until bit 7 (done) is set and bit 6 (busy) is clear,
5. read `SCAN_MISMATCHES`, `SCAN_COUNTED` and `SCAN_ONES`.

Steps 1, 3, 4 and 5 repeat for every further point while scan enable stays set. Clearing scan enable moves the error clock back to the data clock, clears `rswap`, waits 16 words and releases the loops. For example, the point at +4 codes and a threshold of +20 trim codes on the odd half is `SCAN_POINT` = 0x0001_1404.

While the scanner is active, gain, taps and offsets are frozen and the CDR keeps running. For each point the error PI offset moves one code a word to the requested offset, passing through zero to change `rswap`, which is set for positive offsets. The chosen error slicer's code becomes its own trim plus the point's threshold, and the other error slicer stays at its trim plus dLev. After 16 words the scanner counts the bits of the chosen half, 8 a word, until it has at least the requested number. A mismatch rate at a threshold above zero is usually taken over the ones (`SCAN_ONES`), and below zero over the zeros. Software bisects the contour point by point.

## PRBS

The generator runs the selected polynomial from reset, x^7 + x^6 + 1, x^15 + x^14 + 1 or x^31 + x^28 + 1, as `model/prbs.py` does, 16 bits a word on `prbs_pattern`. The checker predicts each received data bit from the bits received before it. Once four whole words match it runs on its own predictions, so each flipped bit counts once, and it counts errors and words while locked. Four words in a row with four or more errors each drop the lock. A change of order resynchronises it, and `COMMAND` bit 1 clears the counts.

## Testbench

The bench closes every loop through the model's sample-level path. `logic/tb/tb_rx_logic.sv` holds the 800 MHz data clock, a model of `rx_clkdiv` whose `ck4` and `ck8` stop while `por_n` holds it in reset, and the byte launch on `ck4` falling. `logic/tb/logicbench.py` is the library: power-on, register reads and writes, and the word loop around a plant. A plant is any object with `word(codes, error_codes)` that returns 16 data, edge and error decisions, and `ModelPlant` wraps `model.lane.SamplePath`. Every word, at `ck8` falling, the loop decodes the wires into `Codes` and the error slicers' whole codes, checks the wire rules above, and sends the plant's decisions as the two byte loads of the next word, so the bench adds no latency of its own. If the model's first sample falls on the odd half, one sample is dropped so that words start on the even half.

`logic/tb/runner.py` builds the Icarus simulation once into a folder and runs a named case of `logic/tb/cases.py` with its parameters, returning the case's results as a dict. Its `train(blocks, folder, ...)` runs a start-up on the model of one corner's blocks file and returns the codes read through the registers; it took 13.4 CPU s at tt, Icarus build included (blocks file of `tests/cases/blocks_tt.json`, a local run on commit 9207fe7).

`benches/logic.py` (`make logic`) runs the Icarus reset test (`logic/tb/reset_test.sv`) and the cases below on the model built from `tests/cases/blocks_tt.json` with the backplane channel. The far end sends PRBS31 from the first word, muted or not, with 1 mV rms noise, 10 ps rms jitter and seed 1. The bench gives the model's six slicers offsets of +23.0, -17.5, +31.2, -8.4, +12.7 and -26.3 mV (data, error, edge; even, odd), chosen within the 33 mV that the slicer bench measured before trim, so that every slicer has to be trimmed. It prints `failures`, `calibration_fault_flagged`, `unknown_output_bits` and its CPU time, and exits non-zero if a case cannot run.

| Case | Checks | CPU s |
|---|---|---|
| start-up, 0 ppm, then six scan points | tracking, no fault flag, registers against wires, wire rules, offset after trim within 12 mV, gain and taps within 2 codes of `model.adapt.adapt` on the same lane; scan points with known answers, codes held while scanning, return to traffic | 25.1 |
| start-up, +100 ppm | as above without the scan | 18.4 |
| start-up, -100 ppm, then an offset shift in tracking | as above; after 12 mV is added to the even data, error and edge slicers, their trims move 2 or 3 codes down and the others hold | 29.2 |
| calibration that can't succeed | the odd error slicer at +300 mV, beyond the trim's ±252 mV, must raise its own fault flag and no other | 7.3 |
| word clock held in reset | `por_n` low mid-sequence stops `ck8`, mutes and resets at once; the trim step follows the release and completes | 8.7 |
| PRBS7, 15 and 31 | checker lock, exact counts of 10 planted errors, generator against its polynomial | 4.6 |

Results of run L1 (`make logic` on commit 9207fe7, model): 61 checks, `failures = 0`, `calibration_fault_flagged = 1`, `unknown_output_bits = 0`, 94.6 CPU s for the whole bench. The machine was shared, and the same bench took 73 to 101 CPU s in other runs of the same day.

Run L2 is the same bench through `signoff sim signoff/nipe.toml logic` on commit f3a64fe, whose `tests/cases/blocks_tt.json` was measured by the model bench at tt on commit 69d5b80 with the measured trim table (4.6 mV a code), the retiming windows through `rx_scanmux` and the resized slicer (model): `failures = 1`, `calibration_fault_flagged = 1`, `unknown_output_bits = 0`, 48 CPU s. The failed check is in the -100 ppm start-up, "edge_even follows +12 mV in tracking": the even edge slicer's trim went from -4 to -5, where the check asks for at least 2 codes of the 2.6 that 12 mV is worth. The start-up had left that trim one code past the slicer's centre (5.7 mV of offset left, within the trim check's 12 mV), so after the shift the code that centres the slicer, -5, was only one code away, and the loop stopped there. The check counts the change from where the trim started, not the distance to that centre. The case stays as it is and the row `logic_bench` is open in `signoff/pending`. The same bench on the previous blocks file gave `failures = 0` in 36.6 CPU s (commit 69d5b80, the earlier file, a local run).

| Start-up (model, run L1) | 0 ppm | +100 ppm | -100 ppm |
|---|---|---|---|
| gain; taps 1/2/3, logic | 9; 5/3/2 | 9; 5/2/2 | 10; 4/3/1 |
| gain; taps 1/2/3, reference adaptation | 9; 4/2/2 | 9; 5/2/2 | 9; 4/2/2 |
| PI data code, logic and reference | 10, 10 | 1, 7 | 48, 47 |
| CDR integral, 4096 = one code a word | 6 | -202 | 214 |
| words from reset to tracking | 2389 | 2438 | 2326 |

The offset left after trim, the model's slicer offset plus the trim code times 4 mV, was -1.0, -1.5, -0.8, +3.6, -3.3 and -2.3 mV (data, error, edge; even, odd) in each of the three start-ups (model, run L1). The scan points at the eye centre and at ±4 codes counted no mismatch in 2048 bits, and with the threshold at +63 (below -63) exactly the ones (zeros) mismatched.

The reset test holds `por_n` low for four words with the clocks running and the bytes changing, then counts unknown or floating output bits in reset, four words after release, on every one of the 256 register addresses and 64 words later. It found none (run L1).

A planted fault, `tests/faults/cdr_votes_swapped.patch`, swaps the phase detector's early and late counts. On a scratch copy of commit 9207fe7 with the patch applied, the bench reported `failures = 12` (model): the CDR still declares lock, but at the crossings, so gain and taps end 4 to 11 codes from the reference, the scan points at the eye centre count 17 to 27 mismatches, and the offset loops follow the shift in tracking by at most one code. Because `logic_bench` is open without the fault (run L2), its entry in `signoff/nipe.toml` names the model bench's `drift_cdr_slips` instead: with the patch on a copy of commit f3a64fe, the model bench at tt (`signoff sim signoff/nipe.toml model --corner tt`) found no contour to scan at the trained codes, the gain reached its rail, and the drift run counted 6 slips against 0 without the fault (model).

## Synthesis

`make synth` runs `logic/synth.py`, which reads the RTL into Yosys with `read_slang`, synthesises it for sky130hd with the typical Liberty (`tt_025C_1v80`) and fails on a latch, a loop left by an always_comb that keeps its value, an inferred memory or any Yosys warning. `tests/test_logic_synth.py` runs it and plants a latch, a memory and a broken source to show that each is caught. On commit 9207fe7 it found no latch, no memory and no warning, and Yosys estimated 79,521 µm² of cells before placement (25 CPU s). The OpenROAD flow with its slow and fast corners is a separate step.
