Design review
=============

The lane plan was reviewed before design work by reading and hand calculation, and a second
reading of the plan and the specification added R11 to R15. Each finding below gives the failing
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
       (``lane.word_clock_edges``). The logic bench part is pending with the logic.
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
     - ``tap1_loop`` at ss_cold and ss_hot (``tap1_loop.loop_ps``, at most 545 ps).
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
     - The lane's summer eye width at every corner. The scan rows are pending with the model bench.
   * - R7
     - The drift run moved only delays, so the gain and tap rows held by construction.
     - medium
     - Block parameters are measured on a supply and temperature grid and interpolated along the
       drift path.
     - Pending with the model bench.
   * - R8
     - Offset trim with live far-end data stopped up to the residual away from the true offset.
     - medium
     - Series transmission-gate mute at the VGA input tied to the termination centre tap. The trim
       steps by the majority over a window of words and ends after a fixed count.
     - The ``vga`` bench prints ``vga.mute_isolation_db``: 84.8 dB from the pads to the VGA
       output at the highest gain, up to 3.2 GHz (schematic, ``signoff sim signoff/nipe.toml vga
       --corner tt``). No row holds it yet. The start-up case is pending with the logic bench.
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
       sample-level path must carry the same blanking.
     - Not built yet: the rule is in ``doc/interfaces.md`` for the logic, and the case is pending.
   * - R13
     - The summer eye rows can be met on schematics, because nothing in the plan drew the DFE
       core. Extraction could use up the tap-1 loop's 75 ps of margin after the rows read met.
     - high
     - Both summers, their tap-1 DACs and the data slicers become one drawn cell, extracted and
       put back into the lane and into ``tap1_loop``.
     - Not built yet. ``summer_eye`` and ``summer_eye_width`` are met on the schematic, so
       signoff takes them off its own list, and they stay open in ``signoff/pending`` as
       ``summer_eye_extracted``, with the schematic figures, until the extracted core runs.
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
     - Not built yet: pending with the model bench.
