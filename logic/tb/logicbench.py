"""Testbench library for rx_logic under cocotb: reset, registers and the word loop around a plant.

The testbench top (tb_rx_logic.sv) holds the 800 MHz data clock and a model of rx_clkdiv, which
stops ck4 and ck8 while por_n holds it in reset, so the word clock behaves as the lane's does.

A plant stands for the lane between the logic's wires and the deserialisers. It is any object
with one method:

    word(codes, error_codes) -> {"data": bits, "edge": bits, "error": bits}

codes is a model.lane.Codes decoded from the wires in force, and error_codes the whole codes
(own trim plus threshold) of the even and odd error slicers. Each list holds the 16 decisions
of one word in receiver order, bit 0 the earliest. Data and error bit j come from the even
slicer for even j, edge bit j is the edge between bits j - 1 and j, and with rswap set each
error bit is the decision of the bit before, as the retiming mux delivers it. The loop calls
the plant once a word, at ck8 falling, with the wires the logic set at the rising edge before,
and the decisions go out as the two byte loads of the next word. The bench adds no latency of
its own.
"""
from dataclasses import dataclass, field

import numpy as np
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from model.lane import Codes, PI_CODES, SamplePath

WORD_BITS = 16

# observed vector of tb_rx_logic, from bit 0 up
FIELDS = (("g", 15), ("t1c", 15), ("t1s", 1), ("t2c", 15), ("t2s", 1), ("t3c", 15), ("t3s", 1),
          ("ode", 7), ("odo", 7), ("ore", 7), ("oro", 7), ("oee", 7), ("oeo", 7),
          ("pdc", 16), ("pdsi", 1), ("pdsq", 1), ("pec", 16), ("pesi", 1), ("pesq", 1),
          ("prc", 16), ("prsi", 1), ("prsq", 1), ("mute", 1), ("rswap", 1),
          ("step", 3), ("locked", 1), ("fault", 1))

# register addresses of rx_regs
REGISTERS = {
    "id": 0x00, "control": 0x01, "command": 0x02, "status": 0x03, "faults": 0x04,
    "gain": 0x08, "taps": 0x09, "trim_data": 0x0A, "trim_error": 0x0B, "trim_edge": 0x0C,
    "error_codes": 0x0D, "pi": 0x0E, "cdr_integral": 0x0F, "dlev": 0x10, "gain_limit": 0x11,
    "tap_limit": 0x12, "offset_limit": 0x13, "track_shift": 0x14, "trim_window": 0x15,
    "frame_words": 0x16, "cdr_gains": 0x17, "prbs_errors": 0x18, "prbs_words": 0x19,
    "scan_point": 0x1A, "scan_bits": 0x1B, "scan_mismatches": 0x1C, "scan_counted": 0x1D,
    "scan_state": 0x1E, "scan_ones": 0x1F,
}

# control register bits
CDR_ENABLE, GAIN_ENABLE, TAPS_ENABLE, OFFSETS_ENABLE, FREEZE = 1, 2, 4, 8, 16
SCAN_ENABLE = 1 << 12
CONTROL_DEFAULT = CDR_ENABLE | GAIN_ENABLE | TAPS_ENABLE | OFFSETS_ENABLE
SCAN_START, PRBS_CLEAR = 1, 2

STEPS = ("reset", "trim", "unmute", "lock", "gain", "taps", "tracking")
FAULTS = ("trim_data_even", "trim_data_odd", "trim_error_even", "trim_error_odd",
          "trim_edge_even", "trim_edge_odd", "trim_timeout", "lock_timeout", "gain_rail",
          "tap_rail", "loop_timeout", "tracking_rail")
SLICER_FIELDS = ("ode", "odo", "ore", "oro", "oee", "oeo")


def unpack(value):
    """Fields of the observed vector as integers."""
    fields = {}
    for name, width in FIELDS:
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    return fields


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def thermometer(value, width):
    """Number of asserted wires, or None when they are not filled from bit 0 upwards."""
    count = bin(value).count("1")
    return count if value == (1 << count) - 1 and count <= width else None


def trim_code(value):
    """Sign (bit 6, 1 = negative) and 6-bit magnitude to a signed code."""
    magnitude = value & 0x3F
    return -magnitude if value >> 6 else magnitude


def pi_code(cells, si, sq):
    """PI code from its wires, or None when the cells are not a thermometer."""
    count = thermometer(cells, 16)
    if count is None:
        return None
    quadrant = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}[(si, sq)]
    within = count if quadrant % 2 == 0 else 16 - count
    return (16 * quadrant + within) % PI_CODES


@dataclass
class Wires:
    """Codes read from the wires of one word, with the rule breaks found in them."""
    gain: int
    taps: tuple
    trims: tuple
    pi_data: int
    pi_edge: int
    pi_error: int
    mute: int
    rswap: int
    step: int
    locked: int
    fault: int
    raw: dict = field(repr=False)
    breaks: list = field(default_factory=list)
    _codes: tuple = field(default=None, repr=False, compare=False)

    @classmethod
    def decode(cls, value):
        """The wires of an observed vector. The same vector gives the same object, which nobody
        changes, because the codes hold still for many words and decoding them costs more than
        the lookup."""
        known = DECODED.get(value)
        if known is not None:
            return known
        if len(DECODED) >= DECODED_LIMIT:
            DECODED.clear()
        wires = DECODED[value] = cls._decode(value)
        return wires

    @classmethod
    def _decode(cls, value):
        raw = unpack(value)
        breaks = []

        def level(name, width):
            count = thermometer(raw[name], width)
            if count is None:
                breaks.append(f"{name} is not a thermometer ({raw[name]:#x})")
                return bin(raw[name]).count("1")
            return count

        gain = level("g", 15)
        taps = tuple((-1 if raw[f"t{k}s"] else 1) * level(f"t{k}c", 15) for k in (1, 2, 3))
        for name in SLICER_FIELDS:
            if raw[name] == 0x40:
                breaks.append(f"{name} is a negative zero")
        trims = tuple(trim_code(raw[name]) for name in SLICER_FIELDS)
        codes = []
        for prefix in ("pd", "pe", "pr"):
            code = pi_code(raw[f"{prefix}c"], raw[f"{prefix}si"], raw[f"{prefix}sq"])
            if code is None:
                breaks.append(f"{prefix}c is not a thermometer ({raw[prefix + 'c']:#x})")
                code = 0
            codes.append(code)
        return cls(gain, taps, trims, *codes, raw["mute"], raw["rswap"], raw["step"],
                   raw["locked"], raw["fault"], raw, breaks)

    def codes(self):
        """The model's codes and the error slicers' whole codes."""
        if self._codes is None:
            self._codes = self._make_codes()
        return self._codes

    def _make_codes(self):
        edge_offset = (self.pi_edge - self.pi_data) % PI_CODES
        scan_offset = (self.pi_error - self.pi_data + PI_CODES // 2) % PI_CODES - PI_CODES // 2
        codes = Codes(gain=self.gain, tap1=self.taps[0], tap2=self.taps[1], tap3=self.taps[2],
                      offsets=self.trims, pi_data=self.pi_data, edge_offset=edge_offset,
                      scan_offset=scan_offset, mute=self.mute, rswap=self.rswap)
        return codes, (self.trims[2], self.trims[3])

    def steps_from(self, before):
        """Rule breaks between the previous word's wires and these."""
        if before is self:
            return []
        breaks = []
        if abs(self.gain - before.gain) > 1:
            breaks.append(f"gain stepped {before.gain} to {self.gain}")
        for k in range(3):
            sign_now, sign_before = self.raw[f"t{k + 1}s"], before.raw[f"t{k + 1}s"]
            if abs(abs(self.taps[k]) - abs(before.taps[k])) > 1:
                breaks.append(f"tap {k + 1} stepped {before.taps[k]} to {self.taps[k]}")
            if sign_now != sign_before and (self.taps[k] != 0 or before.taps[k] != 0):
                breaks.append(f"tap {k + 1} sign changed at weight {before.taps[k]} to {self.taps[k]}")
        for name, now, then in (("pi_data", self.pi_data, before.pi_data),
                                ("pi_edge", self.pi_edge, before.pi_edge),
                                ("pi_error", self.pi_error, before.pi_error)):
            if min((now - then) % PI_CODES, (then - now) % PI_CODES) > 1:
                breaks.append(f"{name} stepped {then} to {now}")
        return breaks


# decoded wires by observed vector, cleared when full
DECODED = {}
DECODED_LIMIT = 4096

BIT_TEXT = bytes.maketrans(b"\x00\x01", b"01")
WEAK_LEVELS = str.maketrans("LH", "01")


def resolved(value):
    """A LogicArray as an unsigned integer, or None if any bit is unknown or floating.

    The value is read through its text because LogicArray.is_resolvable builds one object a bit,
    which cost more than the model's own word in the word loop.
    """
    text = str(value).translate(WEAK_LEVELS)
    if text.count("0") + text.count("1") != len(text):
        return None
    return int(text, 2)


def pack_word(out):
    """Plant decisions to the bench's 48-bit word, {error, edge, data}, bit 0 the earliest."""
    value = 0
    for shift, name in ((0, "data"), (16, "edge"), (32, "error")):
        text = np.asarray(out[name], dtype=np.uint8).tobytes()
        if len(text) != WORD_BITS or text.translate(None, b"\x00\x01"):
            raise ValueError(f"plant gave {name} bits {out[name]!r}, 16 zeros and ones expected")
        value |= int(text[::-1].translate(BIT_TEXT), 2) << shift
    return value


class ModelPlant:
    """The model's sample-level path as a plant, with the far end sending the given bits and the
    crosstalk aggressor its own, when given. The path folds the cursors under an eighth of the
    noise into the noise, as the statistical eye does, which saves a third of its time a word."""

    def __init__(self, lane, bits, ppm=0.0, noise_mv=1.0, jitter_ps=10.0, seed=1, aggressor_bits=None):
        self.lane = lane
        self.path = SamplePath(lane, bits, noise_mv=noise_mv, jitter_ps=jitter_ps, ppm=ppm, seed=seed,
                               aggressor_bits=aggressor_bits, fold=True)
        self.started = False

    def word(self, codes, error_codes):
        if not self.started:
            # the word starts on an even sample, so an odd first sample is dropped
            if self.lane.first_half(codes.pi_data):
                self.path.run(codes, 1, error_codes=error_codes)
            self.started = True
        out = self.path.run(codes, WORD_BITS, error_codes=error_codes)
        if out["half"][0] != 0:
            raise RuntimeError("model word does not start on the even half")
        return out


class LogicBench:
    """rx_logic in tb_rx_logic: power-on reset, register port and the word loop."""

    def __init__(self, dut, plant=None):
        self.dut = dut
        self.plant = plant
        self.words = 0
        self.wires = None
        self.breaks = []
        self.step_words = {}
        self.watchers = []
        self.released = False
        self.word_done = Event()
        dut.por_n.value = 0
        dut.bench_word.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0

    def start(self):
        """Start the word loop; it runs for the rest of the test."""
        import cocotb
        return cocotb.start_soon(self._loop())

    async def _loop(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ck8)
            value = resolved(dut.observed.value)
            if value is None:
                # the clock's first edge from its unknown start, before any reset
                if self.released:
                    self.breaks.append((self.words, "unknown or floating bits on the wires"))
                continue
            wires = Wires.decode(value)
            for text in wires.breaks + (wires.steps_from(self.wires) if self.wires else []):
                self.breaks.append((self.words, text))
            if wires.step not in self.step_words:
                self.step_words[wires.step] = self.words
            self.wires = wires
            for watcher in self.watchers:
                watcher(self.words, wires)
            if self.plant is not None:
                codes, error_codes = wires.codes()
                dut.bench_word.value = pack_word(self.plant.word(codes, error_codes))
            self.words += 1
            self.word_done.set()

    async def power_on(self, hold_ns=40):
        """Hold por_n low, then release it; the divider restarts on the data clock."""
        self.dut.por_n.value = 0
        await Timer(hold_ns, "ns")
        self.dut.por_n.value = 1
        self.released = True

    async def run(self, words):
        """Let the given number of word clocks pass."""
        for _ in range(words):
            await RisingEdge(self.dut.ck8)

    async def until(self, condition, limit):
        """Run until condition(wires) holds at a word, at most limit words; True if it held."""
        for _ in range(limit):
            self.word_done.clear()
            await self.word_done.wait()
            if condition(self.wires):
                return True
        return False

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.ck8)
        dut.reg_addr.value = REGISTERS[name]
        dut.reg_wdata.value = value & 0xFFFFFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.ck8)
        dut.reg_write.value = 0

    async def read(self, name, with_wires=False):
        """A register's value; with_wires also gives the wires as they were when it was read."""
        dut = self.dut
        await FallingEdge(dut.ck8)
        dut.reg_addr.value = REGISTERS[name]
        await FallingEdge(dut.ck8)
        value = dut.reg_rdata.value.to_unsigned()
        if with_wires:
            return value, Wires.decode(dut.observed.value.to_unsigned())
        return value

    async def read_codes(self):
        """Every code through the registers, and under "wires" the same codes on the wires as
        they were in the word each register was read."""
        gain, gain_wires = await self.read("gain", with_wires=True)
        taps, tap_wires = await self.read("taps", with_wires=True)
        trims, trim_wires = [], []
        for name in ("trim_data", "error_codes", "trim_edge", "trim_error"):
            value, wires = await self.read(name, with_wires=True)
            trims.append([signed(value, 7), signed(value >> 8, 7)])
            trim_wires.append(wires)
        pi, pi_wires = await self.read("pi", with_wires=True)
        integral = signed(await self.read("cdr_integral"), 32)
        dlev = await self.read("dlev")
        return {"gain": gain, "taps": [signed(taps >> (8 * k), 5) for k in range(3)],
                "offsets": trims[0] + trims[3] + trims[2], "error_codes": trims[1],
                "pi_data": pi & 0x3F, "pi_edge": (pi >> 8) & 0x3F, "pi_error": (pi >> 16) & 0x3F,
                "cdr_integral": integral, "dlev": dlev,
                "wires": {"gain": gain_wires.gain, "taps": list(tap_wires.taps),
                          "trims": (list(trim_wires[0].trims[0:2]) + list(trim_wires[1].trims[2:4])
                                    + list(trim_wires[2].trims[4:6])),
                          "pi_data": pi_wires.pi_data, "pi_edge": pi_wires.pi_edge,
                          "pi_error": pi_wires.pi_error}}

    async def start_up(self, limit=4000):
        """Power on and run until the sequencer reaches tracking; True if it did within limit words."""
        await self.power_on()
        return await self.until(lambda wires: wires.step == STEPS.index("tracking"), limit)

    async def scan_point(self, phase, threshold, half, bits, limit=4000, control=CONTROL_DEFAULT,
                         wait=False):
        """One eye-scan point through the registers, leaving the scanner enabled for the next.

        phase is the error clock's offset in PI codes (-32 to 31), threshold the chosen error
        slicer's threshold in trim codes above its own trim (-63 to 63) and half 0 for the even
        slicers. control is written with scan enable added. With wait the status is first read
        after the words that the count needs, which saves reads on long points. Returns the
        mismatches, the bits counted and the data ones among them.
        """
        await self.write("scan_point", (phase & 0x3F) | (threshold & 0x7F) << 8 | half << 16)
        await self.write("scan_bits", bits)
        await self.write("control", control | SCAN_ENABLE)
        await self.write("command", SCAN_START)
        if wait:
            await self.run(-(-bits // 8))
        for _ in range(limit):
            status = await self.read("status")
            if status >> 7 & 1 and not status >> 6 & 1:
                break
        else:
            raise RuntimeError(f"scan point {phase}, {threshold}, {half} did not finish")
        return {"phase": phase, "threshold": threshold, "half": half,
                "mismatches": await self.read("scan_mismatches"),
                "counted": await self.read("scan_counted"), "ones": await self.read("scan_ones"),
                "state": await self.read("scan_state")}

    async def scan_off(self, words=80):
        """Leave the scanner and give it time to bring the error clock back."""
        await self.write("control", CONTROL_DEFAULT)
        await self.run(words)

    async def faults(self):
        value = await self.read("faults")
        return [name for bit, name in enumerate(FAULTS) if value >> bit & 1]
