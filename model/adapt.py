"""Reference adaptation on the sample-level path: sign-sign LMS for gain and taps, bang-bang CDR."""
from dataclasses import dataclass

import numpy as np

from model.lane import GAIN_CODES, PI_CODES, TAP_CODES, Codes, SamplePath

WORD_BITS = 16
FRACTION_BITS = 12
ONE = 1 << FRACTION_BITS


@dataclass
class Settings:
    """Loop gains and the run length, in words. Vote limits set the LMS step (one code per limit)."""
    cdr_proportional: int = ONE // 4
    cdr_integral: int = 2
    gain_limit: int = 32
    tap_limit: int = 32
    lock_words: int = 256
    gain_words: int = 256
    words: int = 2560
    batch: int = 4
    frame_words: int = 64
    blank_words: int = 16


def sign(value):
    return int(np.sign(value))


def adapt(lane, bits=None, start=None, settings=None, seed=1, noise_mv=1.0, jitter_ps=10.0, ppm=0.0):
    """Train the lane from start (gain 8, taps 0, PI code 0 by default) and return codes and a trace.

    The CDR runs from the first word, the gain loop after lock_words and the taps after a further
    gain_words. Codes are applied a batch of words at a time, which stands for the logic's latency.
    The error slicers' threshold alternates between +dLev and -dLev every frame_words, and the first
    blank_words of each frame are not used, because the trim DAC is still settling to the new code.
    """
    settings = settings or Settings()
    start = start or Codes()
    total_bits = settings.words * WORD_BITS + 64
    if bits is None:
        from model.prbs import prbs7
        bits = prbs7(total_bits, seed)
    bits = np.resize(np.asarray(bits, dtype=np.int8), total_bits)
    path = SamplePath(lane, bits, noise_mv=noise_mv, jitter_ps=jitter_ps, ppm=ppm, seed=seed)

    offsets = tuple(lane.trim_code(-offset) for offset in lane.offset_mv)
    gain, taps, pi_data = start.gain, list(start.taps), start.pi_data
    integral = accumulator = gain_votes = 0
    tap_votes = [0, 0, 0]
    previous = np.zeros(3, dtype=np.int8)
    trace = {name: [] for name in ("gain", "tap1", "tap2", "tap3", "pi_data", "phase_ps", "integral")}

    for first_word in range(0, settings.words, settings.batch):
        words = min(settings.batch, settings.words - first_word)
        codes = Codes(gain, *taps, dlev=start.dlev, offsets=offsets, pi_data=pi_data)
        word_numbers = first_word + np.arange(words)
        frame = np.where((word_numbers // settings.frame_words) % 2 == 0, 1, -1)
        out = path.run(codes, words * WORD_BITS, np.repeat(frame, WORD_BITS))

        for w in range(words):
            word = first_word + w
            span = slice(w * WORD_BITS, (w + 1) * WORD_BITS)
            data, error, edge = out["data"][span], out["error"][span], out["edge"][span]
            history = np.concatenate((previous, data))

            # bang-bang phase detector, one vote a word
            before = history[2:-1]
            moved = before != data
            vote = sign(np.count_nonzero(moved & (edge == before))
                        - np.count_nonzero(moved & (edge == data)))
            integral += settings.cdr_integral * vote
            accumulator += settings.cdr_proportional * vote + integral
            if accumulator >= ONE:
                pi_data, accumulator = (pi_data + 1) % PI_CODES, accumulator - ONE
            elif accumulator <= -ONE:
                pi_data, accumulator = (pi_data - 1) % PI_CODES, accumulator + ONE
            accumulator = int(np.clip(accumulator, -ONE + 1, ONE - 1))

            # error slicer samples whose data matches this frame's threshold sign, once settled
            settled = word % settings.frame_words >= settings.blank_words
            usable = (data == (frame[w] > 0)) & settled
            above = 2 * error[usable].astype(int) - 1

            if word >= settings.lock_words:
                gain_votes -= int(np.sum(above * (2 * data[usable] - 1)))
                if abs(gain_votes) >= settings.gain_limit:
                    gain = int(np.clip(gain + sign(gain_votes), 0, GAIN_CODES - 1))
                    gain_votes = 0

            if word >= settings.lock_words + settings.gain_words:
                for k in range(3):
                    decided = history[3 - (k + 1):3 - (k + 1) + WORD_BITS][usable]
                    tap_votes[k] += int(np.sum(above * (2 * decided.astype(int) - 1)))
                    if abs(tap_votes[k]) >= settings.tap_limit:
                        taps[k] = int(np.clip(taps[k] + sign(tap_votes[k]), -TAP_CODES, TAP_CODES))
                        tap_votes[k] = 0

            previous = data[-3:]
            for name, value in (("gain", gain), ("tap1", taps[0]), ("tap2", taps[1]),
                                ("tap3", taps[2]), ("pi_data", pi_data),
                                ("phase_ps", out["phase_ps"][span][0]), ("integral", integral)):
                trace[name].append(value)

    codes = Codes(gain, *taps, dlev=start.dlev, offsets=offsets, pi_data=pi_data)
    return codes, {name: np.asarray(values) for name, values in trace.items()}
