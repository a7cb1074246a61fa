Design review
=============

The lane plan was reviewed before design work by reading and hand calculation, and a second
reading of the plan and the specification added R11 to R15. A review of the plan's logic and model
sections and of the first lane's runs added R16 to R25, and a review of the drawn core in the lane
added R26 to R32, of which R26, R28 and R31 are taken up below. Each finding below gives the failing
case, its severity, the fix that the design carries and the test or run that covers it. A finding
whose covering test belongs to a part that is not built yet says so and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The start-up sequencer reset the divider that clocks it, so the word clock stopped and the
       reset was never released.
     - high
     - ``rx_clkdiv`` is reset by the power-on pin only, asserted at once and released on the data
       clock. The logic leaves reset through a two-flop synchroniser on the word clock.
     - The lane bench starts from the power-on pin and counts word-clock edges
       (``lane.word_clock_edges``). The logic bench's word-clock case stops the word clock while
       the divider is held in reset and checks that the logic leaves reset after it restarts
       (``logic.failures``).
   * - R2
     - Edge bits retimed on the opposite data-clock edge miss setup at ss_cold, so the CDR pairs
       stale edge bits with data.
     - high
     - Edge bits are retimed on the same-polarity data edge 1.5 UI after the edge sample. Error
       bits keep the opposite edge, 1 UI after.
     - ``retime`` at ss_cold and ss_hot (``retime.mismatched_bits``).
   * - R3
     - A binary PI or tap code passes through distant codes during a carry, so the divider
       miscounts or the summer glitches.
     - high
     - Codes that change in traffic arrive as unit-weighted wires, one wire per step, and a sign
       changes only at zero weight. Trim DAC outputs are filtered.
     - ``pi_step`` at the slow and fast corners (``pi_step.edge_move_max_ps``,
       ``pi_step.divider_miscounts``).
   * - R4
     - The tap-1 loop did not close at ss_cold with a NAND latch loaded by the whole fan-out.
     - high
     - The slicer's SR latch switches both outputs together and drives only the other half's
       tap-1 switches. A buffer carries every other load.
     - ``tap1_loop`` at ss_cold and ss_hot (``tap1_loop.loop_ps``, at most 545 ps) held on the
       schematic (387 and 427 ps, run D). On the extracted DFE core it took the circuit change
       of R28 and a redraw, and is now 514.1 and 435.1 ps (``tap1_loop`` of
       ``signoff/rx_dfe.toml``, run P5 of ``doc/layout.md``).
   * - R5
     - Sharp bench clock edges into a fast PI summing node gave 19 to 30 degrees of INL.
     - medium
     - The PI's inputs are slew-shaped so that weighted edges overlap.
     - ``pi`` at ss_cold and ss_hot (4.77 and 3.34 degrees of INL), and once at tt: 4.43 degrees
       (schematic, ``signoff sim signoff/nipe.toml pi --corner tt`` on commit a21e1c9).
   * - R6
     - Taps 2 and 3 switching near the sampling instant made the scan contour fall inside a
       statistical eye with constant taps.
     - medium
     - Taps 2 and 3 come from flip-flops clocked on the other half's sampling edge. The model
       carries each tap's measured update time.
     - The lane's summer eye width at every corner, and the model bench's scan rows
       (``scan_phase``, ``scan_threshold``), which compare the logic's scan with the statistical
       eye of a model that carries each tap's measured update time.
   * - R7
     - The drift run moved only delays, so the gain and tap rows held by construction.
     - medium
     - Block parameters are measured on a supply and temperature grid and interpolated along the
       drift path.
     - The model bench measures the small decks at the corner and at each grid point that its
       drift path visits, and its drift rows (``drift_opening``, ``drift_taps_at_rail``,
       ``drift_cdr_slips``) are judged at every corner with the logic's own loops following the
       drift. In run M of ``README.md`` they hold at tt and ss_cold. The opening misses at ss_hot
       after the supply step, and the VGA gain reaches its top code at ff_cold and ff_hot, so both
       rows are open in ``signoff/pending``.
   * - R8
     - Offset trim with live far-end data stopped up to the residual away from the true offset.
     - medium
     - Series transmission-gate mute at the VGA input tied to the termination centre tap. The trim
       steps by the majority over a window of words and ends after a fixed count.
     - The ``vga`` bench prints ``vga.mute_isolation_db``: 84.8 dB from the pads to the VGA
       output at the highest gain, up to 3.2 GHz (schematic, ``signoff sim signoff/nipe.toml vga
       --corner tt``). The logic bench's start-up cases trim with the far end live through the
       model's mute, whose isolation is measured with the blocks (97.3 dB at tt, lane bench), at 0
       and ±100 ppm, and each must reach tracking with no fault flag and codes within 2 of the
       reference adaptation's (``logic.failures``).
   * - R9
     - Run times were booked too low, so benches could time out.
     - medium
     - The first lane timed a 20-bit run and each bench sets ``minutes`` from its measured time.
     - ``lane.cpu_s_per_bit`` is printed at every corner.
   * - R10
     - 220 simulated bits could leave fewer than 127 compared after byte alignment.
     - low
     - The lane simulates 250 bits.
     - ``prbs_bits``.
   * - R11
     - The plan never said which sample each bit of the data, edge and error bytes holds. The edge
       pair completes a clock later than the data pair, so a two-bit shift between the bytes
       passed every row while the CDR and the LMS paired unrelated bits.
     - high
     - The byte format is fixed in ``doc/interfaces.md``: data and error bit k hold bit m + k,
       edge bit k holds the edge between bits m + k - 1 and m + k. The edge deserialiser takes the
       odd edge slicer on ``de`` so that all three bytes load on the same clock.
     - The lane compares all 48 bits of every load with the slicers' own decisions placed in that
       format (``lane.word_bit_mismatches``, every corner).
   * - R12
     - The error threshold alternates by about 260 mV through the trim DAC's slow filter, so error
       samples taken soon after a flip read every level as too large and drive the gain down.
     - medium
     - The trim DAC settles to one step in 90 ns after a 65-code step at ss_cold (slicer
       designer's own deck, schematic). The logic must discard error samples for 16 words after
       each threshold change and hold each threshold for at least 256 words. The model's
       sample-level path carries the trim DAC's measured settling, so samples taken too early read
       wrong there as they would in the circuit.
     - ``rx_lms`` holds each threshold for 256 words and blanks 16 words after each change
       (``doc/logic.md``). The trim DAC's time constant is measured with the blocks (17.6 ns at tt,
       21.7 ns at ss_cold, schematic) and the logic bench and the model bench run the logic on a
       path that settles with it.
   * - R13
     - The summer eye rows can be met on schematics, because nothing in the plan drew the DFE
       core. Extraction could use up the tap-1 loop's 75 ps of margin after the rows read met.
     - high
     - Both summers, their tap-1 DACs and the data slicers become one drawn cell, extracted and
       put back into the lane and into ``tap1_loop``.
     - The core is drawn, DRC clean and LVS matched (``signoff/rx_dfe.toml``, run P2 in
       ``doc/datasheet.md``), and the lane and ``tap1`` run its extracted netlist. In run E3
       ``summer_eye`` and ``summer_eye_width`` hold on it at the slow corners (223.5 and
       155.6 mVppd, 0.789 and 0.792 UI) with no bit error at any corner. The margin was used up
       as feared: the core's tap-1 loop misses its 545 ps, and the model's eye at ss_hot is
       26.4 % above the lane's (``signoff/pending``).
   * - R14
     - Bytes launched on the rising ``ck4`` edge into logic that captures on the same edge can
       change under the logic's clock-tree delay at the fast corner.
     - high
     - ``rx_deser`` launches bytes on the falling ``ck4`` edge and the logic captures on the
       rising one. The flow must constrain its inputs with the minimum and maximum clock-to-output
       delays measured on ``rx_deser`` and ``rx_clkdiv`` at the corners.
     - The launch edge is in the ``deser`` bench (byte window about 2.1 ns either side of
       ``ck4`` rising, every corner). The flow constraint is pending with the flow.
   * - R15
     - Tracking uses the error slicer, so it sees the error slicer's own offset drift and not the
       data slicer's. Opposite drifts of 6 mV add to 12 mV at the data slicer.
     - medium
     - The slicer bench must hold each sample's trimmed code over the supply and temperature grid,
       and the model's drift run must apply those drifts to data and error slicers independently.
     - The ``slicer`` bench holds each of 20 mismatch samples' trimmed code at the four corners of
       the supply and temperature range and prints the worst drift (6.06 mV at tt, schematic, run
       D of ``doc/datasheet.md``), and the project row ``slicer_drift`` bounds it at 8 mV. The
       model bench's drift run moves each error slicer 8 mV against the data slicer of its half,
       growing with the temperature ramp, and the drift rows are judged with it.
   * - R16
     - Error bits retimed 1 UI after the data sample miss setup past about +0.3 UI at ss_cold, so
       the scanner could not reach the right edge of the eye.
     - high
     - ``rx_scanmux`` swaps the even and odd error decisions when ``rswap`` is set, so each is
       retimed on the same-polarity edge 2 UI after its sample. The scanner sets ``rswap`` for
       positive offsets and realigns the error word by one bit.
     - ``retime`` at the slow and fast corners measures both windows (rows
       ``retime_window_*``): together they reach from at least -0.62 to at least +0.61 UI at
       every corner (schematic, run D of ``doc/datasheet.md``). The model retimes with the
       windows measured with the blocks, and the scan rows compare both edges of the contour.
   * - R17
     - At 100 ppm a bang-bang CDR hunting about 2.25 codes never stayed within ±2 codes for 64
       words, so lock was never declared.
     - high
     - ``rx_cdr`` judges lock on balanced votes and on the code's residual after the integral
       path's prediction. The logic bench's plant applies the logic's wires every word and adds no
       latency of its own.
     - Logic bench start-up cases at 0, +100 and -100 ppm, each reaching tracking with no fault
       flag (``logic.failures``), and the model bench's drift run at +100 ppm.
   * - R18
     - Nine grid points of the lane's measurement decks would have made the model bench 55 to 100
       CPU minutes a corner.
     - high
     - Only the small decks run on the grid, at the points the drift path visits (the corner, the
       far end of the temperature ramp and the supply step). The model bench is booked under 8 CPU
       minutes a corner.
     - The model bench prints its CPU time and its ``minutes`` comes from timed runs
       (442 to 607 CPU s a corner in run M of ``README.md``, model bench on commit f3a64fe). It is
       over its 8 minutes at ff_cold and ff_hot, which ``signoff/pending`` lists as
       ``model_bench_cpu``.
   * - R19
     - Inside the drawn DFE core the other half's tap-1 decision has no port, so tap benches that
       drive it with sources would collapse the tap-1 range or fall back on the schematic.
     - medium
     - The tap benches set each decision by clocking the other half's data slicer.
     - Built: ``tap1`` (``benches/tap1.sp``) and the core's tap-1 loop bench
       (``benches/tap1_loop_core.sp``) run ``rx_dfe`` and write the other half's decision by
       clocking its slicer once with the input well past its offset and holding its clock low.
       ``tap1`` holds each code for 200 ns and reads the summers at their DC values, and its AC
       run holds the tap-1 wires through 100 ohm, because an operating point leaves the latches
       balanced at mid-rail (``doc/failures/tap1-core-operating-point.md``). Both run the
       extracted core in CI.
   * - R20
     - The lane bench assumed 4.0 mV a trim code, so dLev, the gain loop and the scan's thresholds
       were off by up to 2.5 codes and the trim-sign fault could move no model row.
     - high
     - The blocks' measurements take each trim DAC's threshold at codes -32, -8, +8 and +32 at
       the corner and on the grid (4.66 mV a code at tt, 4.85 at ss_cold, schematic), and the
       model interpolates through them. The model bench prints its figures even with a fault flag
       set.
     - The project row ``lane_dlev`` holds the error slicer's threshold at its loaded code within
       one step of the model's at every corner (0.08 steps at ff_cold and 0.41 to 0.83 at the other corners, schematic against model,
       lane bench, run G of ``README.md``). The fault
       ``tests/faults/trim_sign_inverted.patch`` swaps the trim DAC's sign and must fail
       ``drift_taps_at_rail`` (at tt it printed ``drift_codes_at_rail = 10`` and 388 CDR slips, run F of
       ``doc/modelbench.md``). Because ``drift_taps_at_rail`` was open at ff_cold and ff_hot
       until the model's decks ran the redesigned core (met at every corner in run S2), the
       fault's entry names ``drift_cdr_slips``, which it also fails and which holds without it.
   * - R21
     - A PI fault planted in one of the upper cells moved the INL by only 2 to 3 degrees and
       escaped.
     - low
     - The PI fault swaps cell c0, whose step runs back about 4 degrees.
     - Not built yet: the second circuit fault is ``fault_circuit`` in ``signoff/pending``.
   * - R22
     - The slicer bench began every trial from an operating point with a light load and a 50 ohm
       source, so it could not see a threshold that follows the last decision.
     - high
     - Each trial evaluates twice, the first with ±50 mV to set the previous decision, and the
       larger threshold is reported. The latch drives the summer's steering devices and the input
       comes from the summer's 560 ohm load.
     - ``slicer`` rows, and the project row ``slicer_hysteresis`` at tt and ss_cold (under 0.05
       and 0.14 mV against 1 mV, schematic, run D).
   * - R23
     - The tap-1 step was held without mismatch, 0.49 mV inside its limit.
     - medium
     - Stacked unit sources of four times the area at the same ratio.
     - The project row ``tap1_step_mismatch``: 20 samples at ff_hot, 6.91 to 7.37 mV against
       8 mV (schematic, run C of ``doc/datasheet.md``).
   * - R24
     - The sampling instant was measured with a sixth of the data clock's load and a fixed input
       common mode.
     - medium
     - The aperture deck loads the clock buffer as the lane does (about 110 fF) and holds the
       slicer inputs at the summer's common mode at the corner (31.6 ps at tt, 48.0 ps at
       ss_cold, schematic).
     - ``model_agreement`` at every corner and the scan rows. The deck runs with every lane and
       model bench.
   * - R25
     - The model's phase table was read inside the clock path's start-up transient, with a
       code-dependent error of 10 to 20 ps.
     - medium
     - The clocks start at their midpoints, and each code's edge is read a settled period after
       its step.
     - At ss_cold the table's code-dependent part lay within 3.8 ps of the ``pi`` bench's delays
       (schematic, both decks run once at ss_cold, ``doc/model.md``). No row repeats this
       comparison in CI.
   * - R26
     - The model measured the schematic summer and slicer while the lane ran the drawn core, so
       at ss_hot the model's summer eye was 26.4 % above the lane's (run E3).
     - high
     - The model's tap DC, tap update, tap timing and aperture decks run ``rx_dfe`` and set each
       half's tap-1 decision by clocking the other half's data slicer (R19). ``blocks.json``
       records which netlist each figure came from, read from signoff's netlist file. The
       schematic summer ``rx_summer`` is gone, and the VGA and front-end benches load the core.
     - ``model_agreement`` at every corner on the extracted core: 8.9 to 15.0 % on the
       redesigned core (lane bench in the CI run S2 at four corners and run F2 at ff_cold,
       ``doc/datasheet.md``).
   * - R28
     - The tap-1 loop did not close on the extracted core: the drawn slicer took 446 and 459 ps
       at 10 mV and the summer was 8 to 19 mV from its final value at the other half's sampling
       edge, and the row was judged only at ``/schematic``.
     - high
     - 560 ohm summer loads at 1.5 times the currents with a 380 ohm degeneration; in the slicer
       a 7 um tail, low-threshold regenerative pair and set and reset nfets, 4 and 4.5 um
       predrivers and 4 um pull-downs (``doc/failures/tap1loop-extracted-circuit.md``). The core
       was redrawn for them with each tap-1 wire shielded from its complement
       (``doc/failures/layout-dfe-redesigned-circuit.md``). ``signoff/rx_dfe.toml`` lists
       ``rx_dfe`` alone, and the loop bench drives the even slicer from the core's own summer,
       prints the error left at the sampling edge and ends its search there.
     - ``tap1_loop_time`` at ss_cold and ss_hot on the extracted core: 514.1 and 435.1 ps against
       545 ps (run P5 of ``doc/layout.md``).
   * - R31
     - CI took 82 to 90 minutes on 8 cores, with a 250-bit lane transient where the row needs
       127 compared bits.
     - high
     - The lane runs 169 bits from an operating point taken with the codes loaded, at a 20 ps step
       limit and ``trtol=14``; both configurations run at once; ``tap1`` holds each code for
       200 ns and its mismatch samples run only the tap-1 sweeps; ``pi_step`` drives its clocks
       without breakpoints (``doc/lane-cpu.md``).
     - The CI time recorded in ``README.md`` (Run time) and the lane's CPU a bit in each lane run.
       CI is still over its 45 minutes, which ``signoff/pending`` lists as ``ci_time``.
