"""Drift plant: the sample-level path word by word while supply and temperature follow the drift run.

The blocks file carries the corner's full measurements and, under "grid", what the small decks saw at
each grid point the drift run visits. Each grid point becomes a Lane whose block parameters are the
corner's moved by the ratio (or, for the clock, the difference) between that point and the corner in
the grid decks. The plant blends the two lanes either side of the word's supply and temperature and
runs the sample-level path on the blend, so gain, DAC steps, trim thresholds and the clock delay all
move under the logic's loops.
"""
import copy

import numpy as np

from model.lane import GAIN_CODES, TAP_CODES, UI_PS, Lane, SamplePath, across_codes
from model.prbs import prbs31

WORD_BITS = 16

# Direction in which each slicer's offset drifts by the given bound (data even and odd, error even and
# odd, edge even and odd): each error slicer moves against the data slicer of its half, and the two
# halves move apart, which is the worst case for the level and offset loops.
DRIFT_SIGNS = np.array([1.0, -1.0, -1.0, 1.0, 1.0, -1.0])

AGGRESSOR_SEED = 0x2AAAAAAA

# The plant's block parameters move in steps of 1/BLEND_STEPS of a grid segment, about 0.3 C of a
# ramp. Its opening is worked out at blends in steps of 1/OPENING_STEPS and in tiles of phase.
BLEND_STEPS = 200
OPENING_STEPS = 2
OPENING_TILE_PS = 80.0
OPENING_PHASE_STEP_PS = 5.0


def grid_blocks(blocks):
    """One blocks dict a grid point: the corner's measurements moved by what the grid decks saw there."""
    try:
        grid = blocks["grid"]
        points = grid["points"]
    except KeyError:
        raise KeyError("blocks file has no grid; the drift run needs benches/blocks.py's grid decks") from None
    if not points:
        raise ValueError("blocks grid has no points")
    reference = points[0]
    if (reference["vdd"], reference["temp"]) != (blocks["vdd"], blocks["temp"]):
        raise ValueError("the first grid point must be the corner's own supply and temperature")
    freq = np.asarray(grid["freq_hz"], dtype=float)
    if not np.array_equal(freq, np.asarray(blocks["vga"]["freq_hz"], dtype=float)):
        raise ValueError("grid and corner AC runs use different frequencies")

    def complex_of(entry):
        return np.asarray(entry["h_re"], dtype=float) + 1j * np.asarray(entry["h_im"], dtype=float)

    corner_vga = complex_of(blocks["vga"])
    corner_summer = complex_of(blocks["summer"])
    corner_taps = np.asarray(blocks["taps"]["weight_mv"], dtype=float)
    codes = np.arange(-TAP_CODES, TAP_CODES + 1)
    result = []
    for point in points:
        moved = {key: value for key, value in blocks.items() if key != "grid"}
        moved = copy.deepcopy(moved)
        moved["vdd"], moved["temp"] = point["vdd"], point["temp"]

        gains = point["vga"]["gains"]
        if gains != reference["vga"]["gains"]:
            raise ValueError("grid points measured the VGA at different gain codes")
        ratios = complex_of(point["vga"]) / complex_of(reference["vga"])
        vga = corner_vga * across_codes(gains, ratios, np.arange(GAIN_CODES))
        moved["vga"] = {"freq_hz": freq.tolist(), "h_re": vga.real.tolist(), "h_im": vga.imag.tolist()}
        summer = corner_summer * complex_of(point["summer"]) / complex_of(reference["summer"])
        moved["summer"] = {"freq_hz": freq.tolist(), "h_re": summer.real.tolist(), "h_im": summer.imag.tolist()}

        # each tap scales by its own ratio at the grid codes, one ratio for each sign where both are measured
        taps = corner_taps.copy()
        for k in range(3):
            entry, base = point["taps"][str(k + 1)], reference["taps"][str(k + 1)]
            ratio = {code: value / base_value for code, value, base_value in
                     zip(entry["codes"], entry["weight_mv"], base["weight_mv"])}
            positive = ratio.get(max(ratio), 1.0)
            negative = ratio.get(min(ratio), positive)
            taps[k] *= np.where(codes < 0, negative, positive)
        moved["taps"] = {"weight_mv": taps.tolist()}

        moved["slicer"]["trim_codes"] = point["trim"]["codes"]
        moved["slicer"]["trim_threshold_mv"] = point["trim"]["threshold_mv"]
        clock_shift = point["pi"]["code0_ps"] - reference["pi"]["code0_ps"]
        moved["pi"] = {"data_ck_ps": (np.asarray(blocks["pi"]["data_ck_ps"]) + clock_shift).tolist()}
        result.append(moved)
    return result


class DriftPath:
    """Supply and temperature word by word: train at the corner, ramp the temperature through the grid
    temperatures to the far end, step the supply, then hold.

    points is the grid's (vdd, temp) list in the order the run visits them. step_words of 1 makes the
    supply step happen at one word boundary.
    """

    def __init__(self, points, train_words, ramp_words, step_words=1, hold_words=0):
        self.points = [(float(vdd), float(temp)) for vdd, temp in points]
        if len(self.points) < 3:
            raise ValueError("a drift path needs the corner, a far temperature and a supply step")
        if min(train_words, ramp_words, step_words) < 1 or hold_words < 0:
            raise ValueError("the drift path's phases need a word or more each")
        self.ramp_points = self.points[:-1]
        if len({vdd for vdd, _ in self.ramp_points}) != 1 or self.points[-1][1] != self.points[-2][1]:
            raise ValueError("the path must ramp the temperature at one supply and then step the supply")
        self.train_words, self.ramp_words = train_words, ramp_words
        self.step_words, self.hold_words = step_words, hold_words
        self.words = train_words + ramp_words + step_words + hold_words

    def at(self, word):
        """Supply, temperature, grid weights [(index, weight)] and the ramp's progress (0 to 1) at a word."""
        temps = [temp for _, temp in self.ramp_points]
        start, far = temps[0], temps[-1]
        vdd0, vdd1 = self.points[-2][0], self.points[-1][0]
        if word < self.train_words:
            return vdd0, start, [(0, 1.0)], 0.0
        ramp = (word - self.train_words + 1) / self.ramp_words
        if ramp < 1.0:
            temp = start + ramp * (far - start)
            span = np.abs(np.array(temps) - start)
            index = int(np.searchsorted(span, abs(temp - start), side="right")) - 1
            index = min(index, len(temps) - 2)
            share = (abs(temp - start) - span[index]) / (span[index + 1] - span[index])
            return vdd0, temp, [(index, 1.0 - share), (index + 1, share)], ramp
        step = (word - self.train_words - self.ramp_words + 1) / self.step_words
        share = float(np.clip(step, 0.0, 1.0))
        last = len(self.points) - 1
        return vdd0 + share * (vdd1 - vdd0), far, [(last - 1, 1.0 - share), (last, share)], 1.0


class DriftPlant:
    """The lane for the logic's bench during the drift run, one word a call.

    word(codes, error_codes) gives the 16 data, edge and error decisions of the next word from the
    codes in force, as SamplePath.run(codes, 16, error_codes=...) does, with the block parameters of
    that word's supply and temperature. The far end sends PRBS31 (or the given bits) at ppm against
    the bench clocks and the aggressor its own PRBS31. mismatch_mv is the bound on each slicer's
    trimmed offset drift; it grows with the temperature ramp and moves the slicers in the directions
    of DRIFT_SIGNS. With hold_at_corner the plant stays at the corner until start_path() and then
    runs the path from the start of its ramp.
    """

    def __init__(self, blocks, channel, path, ppm=100.0, noise_mv=1.0, jitter_ps=10.0, seed=1,
                 mismatch_mv=0.0, fext=True, bits=None, hold_at_corner=False, lanes=None):
        self.lanes = lanes if lanes is not None else grid_lanes(blocks, channel)
        grid_points = [(entry["vdd"], entry["temp"]) for entry in blocks["grid"]["points"]]
        if [tuple(point) for point in path.points] != [tuple(point) for point in grid_points]:
            raise ValueError("the drift path must visit the grid points in the blocks file's order")
        self.drift_path = path
        self.mismatch_mv = float(mismatch_mv)
        count = WORD_BITS * (path.words + 64)
        bits = prbs31(count) if bits is None else np.asarray(bits, dtype=np.int8)
        aggressor = prbs31(bits.size, AGGRESSOR_SEED) if fext else None
        self.path = SamplePath(self.lanes[0], bits, noise_mv=noise_mv, jitter_ps=jitter_ps, ppm=ppm, seed=seed,
                               aggressor_bits=aggressor, fold=True)
        self.noise_mv, self.jitter_ps, self.fext = noise_mv, jitter_ps, fext
        self.words = 0
        self.start = None if hold_at_corner else 0
        self.slips = 0
        self.lane = self.lanes[0]
        self._weights = None
        self._curves = {}
        self._bit_slot = None
        self.codes = None

    def start_path(self):
        """Start the drift path's ramp at the next word."""
        if self.start is None:
            self.start = self.words - self.drift_path.train_words

    def _path_word(self):
        if self.start is None:
            return 0
        return min(self.words - self.start, self.drift_path.words - 1)

    def _lane_at(self, word):
        _, _, weights, progress = self.drift_path.at(word)
        # the blend moves in steps of BLEND_STEPS of a grid segment
        share = round(weights[-1][1] * BLEND_STEPS) / BLEND_STEPS
        key = ((weights[0][0], 1.0),) if len(weights) == 1 else ((weights[0][0], 1.0 - share), (weights[1][0], share))
        if key != self._weights:
            self.lane = self.lanes[0].blend([(self.lanes[index], weight) for index, weight in key])
            self._weights = key
        self.lane.offset_mv = self.lanes[0].offset_mv + DRIFT_SIGNS * self.mismatch_mv * progress
        return self.lane

    def word(self, codes, error_codes):
        if self.start == 0 and self.words >= self.drift_path.words:
            raise ValueError(f"the drift path ends after {self.drift_path.words} words")
        lane = self._lane_at(self._path_word())
        self.path.lane = lane
        if self.words == 0 and lane.first_half(codes.pi_data):
            # the word starts on an even sample, so an odd first sample is dropped
            self.path.run(codes, 1, error_codes=error_codes)
        out = self.path.run(codes, WORD_BITS, error_codes=error_codes)
        if out["half"][0] != 0:
            raise RuntimeError("plant word does not start on the even half")

        # a slip is the sampling instant crossing into another bit of the data path as it is now
        drift = lane.own_cursor_ps - lane.cursor_ps
        slot = np.round((out["phase_ps"] - drift) / UI_PS).astype(int)
        previous = slot[0] if self._bit_slot is None else self._bit_slot
        self.slips += int(np.sum(np.abs(np.diff(np.concatenate(([previous], slot))))))
        self._bit_slot = slot[-1]
        self.codes = codes
        self.words += 1
        return out

    def conditions(self):
        """Supply, temperature and ramp progress of the next word."""
        vdd, temp, _, progress = self.drift_path.at(self._path_word())
        return {"vdd": vdd, "temp": temp, "progress": progress}

    def sampling_phase_ps(self):
        """Where the data slicers sample now, against the reference cursor, in (-UI/2, UI/2]."""
        phase = self.path.phase_ps
        return float(phase - UI_PS * np.round(phase / UI_PS))

    def opening_mv(self, codes=None, ber=1e-12):
        """Estimated vertical opening at ber at the data phase, with the last word's block parameters
        and codes, less twice the worse data slicer's residual threshold (its offset and trim code, as
        its DAC has settled). An estimate at the plant's noise and jitter, aggressor included.

        The eye is worked out over a tile of phases for each gain and tap setting at the grid
        segment's blends in steps of 1/OPENING_STEPS, and taken between them at the word's phase
        and blend, so that a run that asks every few words costs a bounded number of eyes.
        """
        codes = codes or self.codes
        if codes is None:
            raise ValueError("no word has run yet, so there are no codes in force")
        phase = self.sampling_phase_ps()
        tile = int(np.floor(phase / OPENING_TILE_PS))
        _, _, weights, _ = self.drift_path.at(max(self._path_word() - 1, 0))
        if len(weights) == 1:
            weights = [(weights[0][0], 1.0), (weights[0][0], 0.0)]
        (lower, lower_weight), (upper, upper_weight) = weights
        position = upper_weight * OPENING_STEPS
        below = min(int(np.floor(position)), OPENING_STEPS - 1)
        share = position - below
        opening = 0.0
        for step, weight in ((below, 1.0 - share), (below + 1, share)):
            if weight <= 0.0:
                continue
            phases, curve = self._opening_curve(codes, lower, upper, step, tile, ber)
            opening += weight * float(np.interp(phase, phases, curve))
        dac = self.path.dac if self.path.dac is not None else np.asarray(codes.offsets, dtype=float)
        residual = np.abs(self.lane.offset_mv[:2] + self.lane.trim_threshold_mv(dac[:2]))
        return opening - 2 * float(residual.max())

    def opening_eyes(self):
        """Statistical eyes worked out for opening_mv so far."""
        return len(self._curves)

    def _opening_curve(self, codes, lower, upper, step, tile, ber):
        """Opening at ber over one tile of phases on the blend step/OPENING_STEPS of the way from
        grid point lower to upper."""
        key = (codes.gain, tuple(codes.taps), lower, upper, step, tile, ber)
        if key not in self._curves:
            share = step / OPENING_STEPS
            lane = self.lanes[0].blend([(self.lanes[lower], 1.0 - share), (self.lanes[upper], share)])
            phases = tile * OPENING_TILE_PS + np.arange(0.0, OPENING_TILE_PS + 1.0, OPENING_PHASE_STEP_PS)
            eye = lane.statistical_eye(codes, phases, noise_mv=self.noise_mv, jitter_ps=self.jitter_ps,
                                       bers=(ber,), fext=self.fext, step_ps=max(self.jitter_ps / 4, 0.5))
            self._curves[key] = (phases, eye.opening_mv[ber])
        return self._curves[key]


def grid_lanes(blocks, channel, offsets_mv=None):
    """One Lane a grid point, sharing one range of cursors so that their outputs add sample for sample."""
    lanes = [Lane.from_blocks(entry, channel) for entry in grid_blocks(blocks)]
    first = min(lane.k[0] for lane in lanes)
    last = max(lane.k[-1] for lane in lanes)
    for lane in lanes:
        lane.k = np.arange(first, last + 1)
        lane._stacks = {}
        lane._spans = {}
        if offsets_mv is not None:
            lane.offset_mv = np.asarray(offsets_mv, dtype=float)
    return lanes


class DriftModel:
    """The drift model as the model bench takes it (benches/modelbench.py).

    points() gives the lanes where the path starts, where its ramp ends and after the supply step,
    and plant(schedule, bits, ppm, noise_mv, jitter_ps, seed) a DriftPlant that holds the corner
    until start_path(), ramps over schedule["ramp_words"], steps the supply at one word boundary and
    holds for schedule["hold_words"]. It pickles as its blocks file and builds its lanes on first use.
    """

    def __init__(self, blocks, offsets_mv=None, mismatch_mv=0.0, fext=True):
        self.blocks = blocks
        self.offsets_mv = None if offsets_mv is None else [float(value) for value in offsets_mv]
        self.mismatch_mv = float(mismatch_mv)
        self.fext = fext
        self._lanes = None

    def __getstate__(self):
        return {key: value for key, value in self.__dict__.items() if key != "_lanes"} | {"_lanes": None}

    def lanes(self):
        if self._lanes is None:
            from model import channel
            self._lanes = grid_lanes(self.blocks, channel.load(), self.offsets_mv)
        return self._lanes

    def grid_points(self):
        return [(entry["vdd"], entry["temp"]) for entry in self.blocks["grid"]["points"]]

    def points(self):
        """Lanes where the path starts, where the ramp ends and after the supply step. The last two
        carry the slicers' whole drift, because the ramp has run its course there."""
        lanes = self.lanes()
        moved = []
        for lane in (lanes[-2], lanes[-1]):
            lane = copy.copy(lane)
            lane.offset_mv = lane.offset_mv + DRIFT_SIGNS * self.mismatch_mv
            moved.append(lane)
        return {"train": lanes[0], "ramped": moved[0], "stepped": moved[1]}

    def plant(self, schedule, bits, ppm, noise_mv, jitter_ps, seed):
        path = DriftPath(self.grid_points(), 1, schedule["ramp_words"], 1, schedule["hold_words"])
        return DriftPlant(self.blocks, None, path, ppm=ppm, noise_mv=noise_mv, jitter_ps=jitter_ps, seed=seed,
                          mismatch_mv=self.mismatch_mv, fext=self.fext, bits=bits, hold_at_corner=True,
                          lanes=self.lanes())
