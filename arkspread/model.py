"""Sampled loop model"""

import math
import random
from dataclasses import dataclass, field, replace

import numpy as np

REFERENCE_HZ = 100e6
FRACTION_BITS = 24
FRACTION_ONE = 1 << FRACTION_BITS
FRACTION_MASK = FRACTION_ONE - 1
FINE_CODES = 512
FINE_MID = 256
TDC_RANGE = 8
TADR_CODES = 9

# logic word formats
GAIN_FRACTION_BITS = 4       # fine_gain, gain_pos, gain_neg: codes per DCO period
FILTER_FRACTION_BITS = 20    # used kp, ki and the integral: DCO codes per TDC LSB
PRESET_FRACTION_BITS = 12    # KP and KI registers with preset start
LOOP_FRACTION_BITS = 16      # KP and KI registers otherwise: loop gain per reference cycle
FEEDFORWARD_FRACTION_BITS = 12
TDC_GAIN_FRACTION_BITS = 12  # TDC LSB per fine-DTC code
DCO_GAIN_FRACTION_BITS = 4   # DCO codes per unit of N
RATIO_RESET = 4096
LMS_EXTRA_BITS = 12
SD_BITS = 10
DCO_SD_BITS = 4

# cycles from a comparison to the first DCO interval that its word moves: retimed on div
# rise j + 1, captured on edge j + 2, one filter stage, dco_fine registered on edge j + 4
LATENCY = 4
CAPTURE = 2

PRODUCT_N = 30.5
SPREAD_DEPTH = 0.005
SPREAD_HZ = 32e3


class ModelError(RuntimeError):
    """The model was given parameters or data it cannot use."""


def word_of(n):
    """Frequency word (integer, 24 fraction bits) of a division ratio."""
    return int(round(n * FRACTION_ONE))


def clamp(value, low, high):
    return low if value < low else high if value > high else value


# Logic, one class or function a module

class Mash11:
    """mash11: modulus offset y and the accumulated error tq (DCO periods, 24 fraction bits)."""

    def __init__(self):
        self.acc1 = self.acc2 = self.acc2_prev = 0
        self.carry2_prev = 0
        self.y = 0
        self.tq = 0

    def clock(self, frac):
        if not 0 <= frac < FRACTION_ONE:
            raise ModelError(f"fraction {frac} is outside 24 bits")
        sum1 = self.acc1 + frac
        sum2 = self.acc2 + (sum1 & FRACTION_MASK)
        y = (sum1 >> 24) + (sum2 >> 24) - self.carry2_prev
        tq = self.acc2_prev - self.acc2
        self.acc1 = sum1 & FRACTION_MASK
        self.acc2_prev = self.acc2
        self.acc2 = sum2 & FRACTION_MASK
        self.carry2_prev = sum2 >> 24
        self.y, self.tq = y, tq
        return y, tq


def tdc_decode(bits):
    """tdc_decode: ones of the 16-bit thermometer word less 8, so a bubble costs one LSB."""
    return sum(1 for bit in bits if bit) - TDC_RANGE


class DtcCode:
    """dtc_code: coarse code, sign and fine code of TQ, with the fine code's first-order sigma-delta.

    The coarse code is the largest whole number of branch steps, each gain_pos or gain_neg over 8,
    that fits in fine_gain times TQ, so the fine code's share stays within one branch step
    whatever the branch gains. Where a short negative branch cannot reach TQ near -1 even at
    m = -9, every fine code is raised by the shortfall. The dither of the TDC-gain measurement is
    added after the sigma-delta and before the clip.
    """

    def __init__(self, fine_offset=32):
        self.fine_offset = fine_offset
        self.coarse = 0
        self.sign = 0
        self.fine = clamp(fine_offset, 0, FINE_CODES - 1)
        self.residue = 0
        self.step = 0
        self.upper = False

    @staticmethod
    def step_of(tq, fine_gain, gain_pos, gain_neg):
        """Signed coarse step of TQ through the branch gains, -9 to 9."""
        full = fine_gain * tq
        if tq >= 0:
            step = 0
            for count in range(1, TADR_CODES + 1):
                if full > 0 and full >= (gain_pos * count) << 21:
                    step = count
            return step
        step = -TADR_CODES
        for count in range(TADR_CODES, 0, -1):
            if full >= -((gain_neg * count) << 21):
                step = -count
        return step

    @staticmethod
    def headroom(fine_gain, gain_neg):
        """Fine codes (in 1/128 code) that m = -9 leaves short of TQ = -1."""
        return max(0, 8 * fine_gain - 9 * gain_neg)

    def clock(self, tq, fine_gain, gain_pos, gain_neg, dither=0):
        step = self.step_of(tq, fine_gain, gain_pos, gain_neg)
        gain = gain_neg if step < 0 else gain_pos
        share = fine_gain * tq - ((gain * step) << 21)
        target = share + (self.headroom(fine_gain, gain_neg) << 21)
        level = (target >> (28 - SD_BITS)) + (self.fine_offset << SD_BITS) + self.residue
        code = (level >> SD_BITS) + dither
        self.step = step
        self.upper = share >= gain << 20
        self.coarse = -step if step < 0 else step
        self.sign = int(step < 0)
        self.residue = level & ((1 << SD_BITS) - 1)
        self.fine = clamp(code, 0, FINE_CODES - 1)
        return self.coarse, self.sign, self.fine

    @property
    def m(self):
        return -self.coarse if self.sign else self.coarse


class LoopFilter:
    """loop_filter: PI on the TDC error with anti-windup, two gears chosen by kp and ki.

    kp and ki are DCO codes per TDC LSB with FILTER_FRACTION_BITS. The feed-forward enters the
    level beside the preset, so the integral only holds what the feed-forward misses. A
    first-order sigma-delta on the fine word keeps its mean equal to the level's.
    """

    def __init__(self, preset=FINE_MID, loop_sign=1, fraction_bits=FILTER_FRACTION_BITS):
        self.bits = fraction_bits
        self.preset = preset << fraction_bits
        self.top = (FINE_CODES - 1) << fraction_bits
        self.residue = 0
        self.loop_sign = loop_sign
        self.integral = 0
        self.drive = 0
        self.dco_fine = clamp(preset, 0, FINE_CODES - 1)
        self.at_end = False

    def clock(self, error, kp, ki, feedforward=0, pull=False, enable=True, integrate=None):
        """One comparison through both stages; integrate is the second stage's enable, if it differs."""
        boosted = error << 4 if pull and abs(error) == TDC_RANGE else error
        proportional = kp * boosted if enable else 0
        increment = ki * error if enable else 0
        trial = self.integral + increment
        base = self.preset + feedforward
        if self.loop_sign:
            low, high = base - self.top, base
        else:
            low, high = -base, self.top - base
        low -= proportional
        high -= proportional

        # grow the integral only as far as the rail
        integral = trial
        if not (enable if integrate is None else integrate):
            integral = 0
        elif increment > 0 and trial > high:
            integral = self.integral if self.integral > high else high
        elif increment < 0 and trial < low:
            integral = self.integral if self.integral < low else low
        self.integral = integral

        drive = proportional + integral
        self.drive = drive
        level = base - drive if self.loop_sign else base + drive
        # first-order sigma-delta on the four bits below the code
        total = ((level >> (self.bits - DCO_SD_BITS)) & ((1 << DCO_SD_BITS) - 1)) + self.residue
        self.residue = total & ((1 << DCO_SD_BITS) - 1)
        code = (level >> self.bits) + (total >> DCO_SD_BITS)
        self.at_end = code <= 0 or code >= FINE_CODES - 1
        self.dco_fine = clamp(code, 0, FINE_CODES - 1)
        return self.dco_fine, code


class LockDetect:
    """lock_detect: lock after lock_count errors in a row within +-4 LSB, lost after 4 misses.

    A held comparison leaves the count and the lock as they are.
    """

    WINDOW = 4
    MISS_LIMIT = 4

    def __init__(self, lock_count=64):
        self.lock_count = lock_count
        self.lock = False
        self.hits = 0
        self.misses = 0

    def clock(self, error, valid=True, hold=False):
        if not valid:
            self.lock, self.hits, self.misses = False, 0, 0
            return self.lock
        if hold:
            return self.lock
        inside = -self.WINDOW <= error <= self.WINDOW
        if not self.lock:
            self.misses = 0
            if not inside:
                self.hits = 0
            elif self.hits + 1 >= self.lock_count:
                self.lock = True
            else:
                self.hits += 1
        else:
            self.hits = 0
            if inside:
                self.misses = 0
            elif self.misses + 1 >= self.MISS_LIMIT:
                self.lock = False
            else:
                self.misses += 1
        return self.lock


class Spread:
    """spread: triangular down-spread, the offset walking up by step for half_period cycles and back."""

    def __init__(self, step, half_period):
        if step <= 0 or half_period <= 0:
            raise ModelError("spread step and half period must be positive")
        self.step = step
        self.half_period = half_period
        self.magnitude = 0
        self.count = 0
        self.falling = False
        self.enabled = False

    @property
    def depth(self):
        return self.step * self.half_period

    @property
    def offset(self):
        return -self.magnitude if self.enabled else 0

    @classmethod
    def for_channel(cls, n=PRODUCT_N, depth=SPREAD_DEPTH, rate_hz=SPREAD_HZ):
        half = int(round(REFERENCE_HZ / rate_hz / 2))
        return cls(int(round(depth * n * FRACTION_ONE / half)), half)

    def clock(self):
        if not self.enabled:
            self.magnitude, self.count, self.falling = 0, 0, False
            return 0
        offset = self.magnitude
        if self.count + 1 >= self.half_period:
            self.count = 0
            falling = not self.falling
        else:
            self.count += 1
            falling = self.falling
        self.magnitude = offset - self.step if self.falling else offset + self.step
        self.falling = falling
        return -offset


class Lms:
    """lms: sign LMS of the two TADR branch gains and the fine-DTC gain.

    One call is one comparison: its error, the coarse step it was made with, whether its fine
    share lay in the upper half of that step, and whether TQ bits 20:18 changed from the
    comparison before. The first STAGES windows take steps of the error's sign alone,
    2^(stage + 1) gain LSB, and the branch gains follow every fine-gain step. The sign-data update
    runs after them.

    The fine gain must stay within half to twice its preset. Each branch gain must stay within half
    to twice the fine gain, and the fine codes that the three gains ask for, with the fine offset
    and the TDC-gain dither, must fit in the fine DTC.
    """

    WINDOW = 1024
    QUIET = 32
    STAGES = 4
    DITHER_ROOM = 9         # codes above the reach for the TDC-gain dither and the sigma-delta

    def __init__(self, fine_gain, gain_pos, gain_neg, shift=0, loop_sign=1, fine_offset=32):
        self.extra = LMS_EXTRA_BITS
        self.presets = (fine_gain, gain_pos, gain_neg)
        self.shift = shift
        self.loop_sign = loop_sign
        self.fine_offset = fine_offset
        self.load()

    def load(self):
        fine, pos, neg = self.presets
        self.fine, self.pos, self.neg = fine << self.extra, pos << self.extra, neg << self.extra
        self.marks = self.presets
        self.window = 0
        self.stage = self.STAGES
        self.settled = False
        self.failed = False

    def hold(self):
        """The enable is low: the window and the stages restart from the presets' marks."""
        self.window = 0
        self.stage = self.STAGES
        self.marks = self.presets
        self.settled = False

    def gains(self):
        mask = (1 << 16) - 1
        return ((self.fine >> self.extra) & mask, (self.pos >> self.extra) & mask, (self.neg >> self.extra) & mask)

    @staticmethod
    def outside(gain, preset):
        return gain < preset >> 1 or gain > preset << 1

    @staticmethod
    def reach(fine_gain, gain_pos, gain_neg, fine_offset):
        """Largest fine code the gains ask for, in 1/128 code, before the dither."""
        share = max(gain_pos, gain_neg, 8 * fine_gain - 9 * gain_pos)
        return (fine_offset << 7) + DtcCode.headroom(fine_gain, gain_neg) + share

    def out_of_range(self, gains):
        fine, pos, neg = gains
        return (self.outside(fine, self.presets[0]) or self.outside(pos, fine) or self.outside(neg, fine)
                or self.reach(fine, pos, neg, self.fine_offset) > (FINE_CODES - 1 - self.DITHER_ROOM) << 7)

    def clock(self, error, step, upper, moved, before=(0, 0)):
        """One enabled edge; the checks read the gains and the failed flag from before it.

        before is the error and the coarse step of the comparison ahead of this one, whatever the
        enable was then.
        """
        gains = self.gains()
        failed_before = self.failed
        if self.out_of_range(gains):
            self.failed = True
        stage = self.stage
        if self.window == self.WINDOW - 1:
            self.window = 0
            self.settled = not stage and all(abs(gain - mark) <= self.QUIET
                                              for gain, mark in zip(gains, self.marks))
            self.marks = gains
            if stage:
                self.stage -= 1
        else:
            self.window += 1
        if failed_before:
            return self.gains()

        # branch regressors: each branch's change of step from the comparison before
        error_before, step_before = before
        change = error - error_before
        positive = max(step, 0) - max(step_before, 0)
        negative = min(step, 0) - min(step_before, 0)

        # shrinking sign-sign steps, saturated words included
        if stage:
            sign = (error > 0) - (error < 0)
            update = (-sign if self.loop_sign else sign) << (self.extra + 1 + stage)
            if moved:
                move = update if upper else -update
                self.fine += move
                self.pos += move
                self.neg += move
            sign = (change > 0) - (change < 0)
            update = (-sign if self.loop_sign else sign) << (self.extra + 1 + stage)
            self.pos -= update * positive
            self.neg -= update * negative
            return self.gains()

        # A saturated TDC word says nothing of the gains, so it is skipped.
        if abs(error) == TDC_RANGE:
            return self.gains()
        update = (-error if self.loop_sign else error) << (self.extra - self.shift)
        if moved:
            self.fine += update if upper else -update
        if abs(error_before) == TDC_RANGE:
            return self.gains()
        update = (-change if self.loop_sign else change) << (self.extra - self.shift)
        self.pos -= update * ((positive > 0) - (positive < 0))
        self.neg -= update * ((negative > 0) - (negative < 0))
        return self.gains()

    def in_range(self):
        return not self.out_of_range(self.gains())


def band_search(count_of, target, bands=32):
    """band_search: binary search over the bands; keep the nearer of the two bracketing counts.

    target is the count with 4 fraction bits. Returns the band, the trials in order and their
    counts; a target beyond band 0 or band 31 still returns the end band.
    """
    trials, counts = [], {}
    result, below, above = 0, None, None
    for bit in range(4, -1, -1):
        trial = result | (1 << bit)
        trials.append(trial)
        counts[trial] = count_of(trial)
        if counts[trial] * 16 <= target:
            result, below = trial, trial
        else:
            above = trial
    if below is None:
        trials.append(0)
        counts[0] = count_of(0)
        if counts[0] * 16 <= target:
            below = 0
        else:
            above = 0
    if below is None:
        return 0, trials, counts
    if above is None:
        return 31 if below != 0 else 0, trials, counts
    nearer = target - counts[below] * 16 <= counts[above] * 16 - target
    return (below if nearer else above), trials, counts


def search_failure(band, counts, target, margin):
    """band_search's failure: 3 if the target lies below band 0, 4 above band 31, by more than margin counts."""
    if band == 0 and all(count * 16 > target for count in counts.values()):
        return 3 if counts[0] * 16 > target + (margin << 4) else 0
    if band == 31 and all(count * 16 <= target for count in counts.values()):
        return 4 if (counts[31] + margin) * 16 < target else 0
    return 0


def acquisition_word(word):
    """spread's acquisition word: N rounded to a quarter, where TQ is zero in one comparison of four or more."""
    quarter = 1 << (FRACTION_BITS - 2)
    return (word + (quarter >> 1)) & ~(quarter - 1)


def word_offset(word, training_offset, training, acquisition):
    """spread's step from N to the training word or to the acquisition word, in 2^-24 units."""
    if training:
        return acquisition_word(word) + training_offset - word
    if acquisition:
        return acquisition_word(word) - word
    return 0


def search_target(word):
    """Count at modulus 32 over 800 reference cycles for the frequency word, 25 N with 4 fraction bits."""
    return ((word * 25) >> 20) & 0xFFFF


def ratio_of(dco_gain, tdc_gain, fine_gain):
    """loop_filter's normalization ratio, DCO gain over the TDC and fine gains, 12 fraction bits."""
    divisor = tdc_gain * fine_gain
    if divisor == 0:
        return 0xFFFF
    quotient = (dco_gain << 24) // divisor
    return 0xFFFF if quotient >> 16 else quotient


def filter_gains(kp, ki, normalize, ratio):
    """Used gains with FILTER_FRACTION_BITS from the register values, as loop_filter registers them."""
    if normalize:
        return (kp * ratio) >> 8, (ki * ratio) >> 8
    return kp << 8, ki << 8


def normalise(kp, ki, tdc_gain, dco_gain, fine_gain):
    """Used filter gains (codes per TDC LSB) from register loop gains and the gains in register units."""
    if tdc_gain <= 0 or dco_gain <= 0 or fine_gain <= 0:
        raise ModelError("a gain is not positive, so the loop cannot be normalised")
    return filter_gains(kp, ki, True, ratio_of(dco_gain, tdc_gain, fine_gain))


def feedforward_of(shift, dco_gain):
    """spread's feed-forward in codes with 12 fraction bits, from the word offset in 2^-24 units."""
    value = (shift * dco_gain) >> 16
    value &= (1 << 24) - 1
    return value - (1 << 24) if value >> 23 else value


class TdcGain:
    """loop_filter's TDC-gain correlation: a dither of plus or minus 8 codes from a 16-bit LFSR.

    dither(index) gives the fine-code dither of update index; the sum pairs each update's
    dither with the error of the comparison it moved.
    """

    DITHER = 8
    CYCLES = 1024
    SEED = 0xACE1

    def __init__(self, seed=SEED):
        self.lfsr = seed

    def next(self):
        bit = self.lfsr & 1
        feedback = ((self.lfsr >> 15) ^ (self.lfsr >> 13) ^ (self.lfsr >> 12) ^ (self.lfsr >> 10)) & 1
        self.lfsr = ((self.lfsr << 1) | feedback) & 0xFFFF
        return -self.DITHER if bit else self.DITHER

    @staticmethod
    def gain(correlation):
        """Measured gain, 12 fraction bits: 1024 samples of 8 codes make twice the gain."""
        return (abs(correlation) >> 1) & 0xFFFF


class TdcCorrelator:
    """loop_filter's TDC-gain measurement, one clk_fb edge a call."""

    LAG = 5

    def __init__(self):
        self.source = TdcGain()
        self.history = [0] * self.LAG     # LFSR bit 0 of the last five updates, newest first
        self.correlation = 0
        self.count = 0
        self.done = False
        self.measured = 0
        self.dither = 0

    def clock(self, measure, error):
        if not measure:
            self.history = [0] * self.LAG
            self.correlation = self.count = 0
            self.done = False
            self.dither = 0
            return
        if self.done:
            return
        oldest = self.history[-1]
        dither = self.source.next()
        self.history = [int(dither < 0)] + self.history[:-1]
        self.dither = dither
        correlation = self.correlation
        if self.count >= self.LAG:
            self.correlation = correlation - error if oldest else correlation + error
        if self.count == TdcGain.CYCLES + self.LAG:
            self.done = True
            self.dither = 0
            self.measured = TdcGain.gain(correlation)
        self.count += 1


class DcoProbe:
    """loop_filter's DCO-gain measurement, one clk_fb edge a call, from the integral before the edge."""

    AVERAGE = 128
    SETTLE = 512
    STEP = 1 << 16

    def __init__(self):
        self.clear()
        self.measured = 0

    def clear(self):
        self.phase = self.count = 0
        self.before = self.after = 0
        self.probe = 0
        self.done = False

    def clock(self, measure, level_integral):
        if not measure:
            self.clear()
            return
        count = self.count
        self.count += 1
        if self.phase == 0:
            self.before += level_integral
            if count == self.AVERAGE - 1:
                self.phase, self.count, self.probe = 1, 0, self.STEP
        elif self.phase == 1:
            if count == self.SETTLE - 1:
                self.phase, self.count = 2, 0
        elif self.phase == 2:
            self.after += level_integral
            if count == self.AVERAGE - 1:
                self.phase, self.probe = 3, 0
        else:
            if not self.done:
                difference = self.after - self.before
                self.measured = 0 if difference < 0 else (difference >> 15) & 0xFFFF
            self.done = True


@dataclass
class Registers:
    """Register settings at their reset values (doc: Logic registers and loop arithmetic)."""
    word: int = word_of(PRODUCT_N)
    training_offset: int = -0x29CE07    # -0.1633 from the acquisition word, so 30.3367 at N = 30.5
    spread_step: int = 1638
    spread_half: int = 1562
    kp_acquire: int = 7864              # 0.12, stable for loop gains of 0.5 to 2 times nominal
    ki_acquire: int = 236               # 0.0036, pulls in within the acquisition time-out
    kp_track: int = 4000                # 0.061, 1.6 MHz at four cycles of latency
    ki_track: int = 20                  # KP squared over 12, 0.6 dB peaking
    fine_gain: int = 17904              # 0.293 ps fine-DTC LSB at tt
    gain_pos: int = 17904
    gain_neg: int = 17904
    fine_offset: int = 32
    dco_preset: int = FINE_MID
    loop_sign: int = 1
    lock_count: int = 64
    dco_gain: int = 6324                # 253 kHz a code, the middle of the block spread
    tdc_gain: int = 793                 # 8 times 0.293 ps over 12.1 ps, the middle of the TDC spread
    lms_shift: int = 0
    search_margin: int = 10             # counts, 40 MHz: band 31 at mid-code lies 31 MHz under 3.096 GHz at ss_hot
    spread: bool = True


# Analog blocks

@dataclass
class Blocks:
    """Fitted block parameters at one corner."""
    band_hz: tuple = tuple(2.80e9 + 10.5e6 * band for band in range(32))
    fine_hz_per_code: tuple = (260e3,) * 32
    fine_curvature: float = 0.0          # Hz per code squared about mid-code
    tadr_gain: float = 8.0
    tadr_positive: float = 1.0
    tadr_negative: float = 1.0
    tadr_inl_s: dict = field(default_factory=dict)
    tadr_null_s: float = 0.0
    fine_dtc_lsb_s: float = 0.293e-12
    fine_dtc_inl_s: tuple = ()
    tdc_lsb_s: float = 11e-12
    tdc_offset_s: float = 0.0
    noise_s: float = 0.4e-12             # input-referred white time noise, rms
    drift_hz_per_s: float = 0.0

    def check(self):
        if len(self.band_hz) != 32 or len(self.fine_hz_per_code) != 32:
            raise ModelError("the DCO needs a frequency and a fine gain for each of 32 bands")
        if not all(b > a for a, b in zip(self.band_hz, self.band_hz[1:])):
            raise ModelError("the DCO band frequencies must rise with the band code")
        for name in ("tadr_gain", "tadr_positive", "tadr_negative", "fine_dtc_lsb_s", "tdc_lsb_s"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive, not {value}")
        if self.fine_dtc_inl_s and len(self.fine_dtc_inl_s) != FINE_CODES:
            raise ModelError("the fine-DTC INL needs one value a code")

    def dco_hz(self, band, code):
        offset = code - FINE_MID
        return self.band_hz[band] + self.fine_hz_per_code[band] * offset + self.fine_curvature * offset * offset

    def tdc(self, y):
        """TDC error word of the comparator time difference y, clipped at +-8."""
        position = (y - self.tdc_offset_s) / self.tdc_lsb_s
        return int(clamp(math.floor(position + 0.5), -TDC_RANGE, TDC_RANGE))


@dataclass
class Trace:
    """Per reference cycle: lag of the divider edge, error word, codes, lock and the command."""
    lag: list = field(default_factory=list)
    x: list = field(default_factory=list)
    error: list = field(default_factory=list)
    modulus: list = field(default_factory=list)
    n_command: list = field(default_factory=list)
    period: list = field(default_factory=list)
    dco_fine: list = field(default_factory=list)
    fine_raw: list = field(default_factory=list)
    m: list = field(default_factory=list)
    lock: list = field(default_factory=list)


class Loop:
    """The loop, one reference cycle a step: DCO, divider, fine DTC, TADR, TDC and the logic.

    The sequencer's levels are attributes: gear (tracking), pull, normalize, use_dco_measured,
    use_measured, training, acquisition, lms_on, probe and dither. acquiring stands for ACQUIRE, where after the
    pull the comparisons with a coarse step are left out of the filter and the lock count.
    """

    def __init__(self, blocks, registers, band=16, seed=1, latency=LATENCY, capture=CAPTURE,
                 lag_s=0.0, spread=None, preset=None):
        blocks.check()
        if latency < 1 or capture < 0 or capture > latency:
            raise ModelError("latency must be at least 1 and no less than the capture delay")
        self.blocks = blocks
        self.registers = registers
        self.band = band
        self.random = random.Random(seed)
        self.latency = latency
        self.capture = capture
        self.mash = Mash11()
        self.codes = DtcCode(registers.fine_offset)
        self.filter = LoopFilter(registers.dco_preset if preset is None else preset, registers.loop_sign)
        self.detector = LockDetect(registers.lock_count)
        self.spread = spread or Spread(registers.spread_step, registers.spread_half)
        self.lms = Lms(registers.fine_gain, registers.gain_pos, registers.gain_neg, registers.lms_shift,
                       registers.loop_sign, registers.fine_offset)
        self.lms_on = False
        self.tracking = False
        self.pull = False
        self.acquiring = False
        self.normalize = True
        self.use_dco_measured = False
        self.use_measured = False
        self.dco_measured = 0
        self.tdc_measured = 0
        self.training = False
        self.acquisition = False
        self.probe = 0
        self.dither = 0
        self.feedforward_on = True      # off only to show what the feed-forward does
        self.word = registers.word
        self.cycle = 0
        self.lag = lag_s
        self.time = 0.0
        self.words = []         # error words waiting for the filter, oldest first
        self.pending = []       # (error, step, upper half, moved, dither, skipped) waiting for capture
        self.remainder_bits = 0
        self.trace = Trace()
        self.last_captured = None
        self.lms_before = (0, 0)
        self.slipped = False

    def gains_used(self):
        """DCO, TDC and fine gains that the normalization and the feed-forward use."""
        r = self.registers
        dco = self.dco_measured if self.use_dco_measured else r.dco_gain
        tdc = self.tdc_measured if self.use_measured else r.tdc_gain
        fine = self.lms.gains()[0] if self.use_measured else r.fine_gain
        return dco, tdc, fine

    @property
    def kp_ki(self):
        r = self.registers
        kp, ki = (r.kp_track, r.ki_track) if self.tracking else (r.kp_acquire, r.ki_acquire)
        dco, tdc, fine = self.gains_used()
        return filter_gains(kp, ki, self.normalize, ratio_of(dco, tdc, fine) if self.normalize else RATIO_RESET)

    def shift(self, spread_offset):
        return word_offset(self.word, self.registers.training_offset, self.training, self.acquisition) + spread_offset

    def step(self):
        """Advance one reference cycle; return the error word of this cycle's comparison."""
        blocks = self.blocks

        # modulator and codes of comparison k
        shift = self.shift(self.spread.clock())
        word = self.word + shift + self.probe
        frac, whole = word & FRACTION_MASK, word >> FRACTION_BITS
        y, tq = self.mash.clock(frac)
        modulus = whole + y
        n_command = whole + frac / FRACTION_ONE
        fine_gain, gain_pos, gain_neg = self.lms.gains()
        self.codes.clock(tq, fine_gain, gain_pos, gain_neg, self.dither)
        fine_code = self.codes.fine
        m = self.codes.m
        if abs(m) > TADR_CODES:
            raise ModelError(f"coarse code {m} is outside the TADR's range")
        step_value = self.codes.step
        bits = (tq >> 18) & 7
        moved = bits != self.remainder_bits
        self.remainder_bits = bits

        # DCO of interval k from the filter word of comparison k - latency
        error_in = self.words.pop(0) if len(self.words) >= self.latency else 0
        feedforward = 0
        if self.feedforward_on:
            feedforward = feedforward_of(shift, self.gains_used()[0]) << (FILTER_FRACTION_BITS - FEEDFORWARD_FRACTION_BITS)
        kp, ki = self.kp_ki
        dco_fine, raw = self.filter.clock(error_in, kp, ki, feedforward, self.pull)
        frequency = blocks.dco_hz(self.band, dco_fine) + blocks.drift_hz_per_s * self.time
        period = 1.0 / frequency

        # comparison k at the divider edge that starts interval k
        reference = fine_code * blocks.fine_dtc_lsb_s
        if blocks.fine_dtc_inl_s:
            reference += blocks.fine_dtc_inl_s[fine_code]
        x = self.lag - reference + self.random.gauss(0.0, blocks.noise_s)
        offset = (blocks.tadr_positive if m >= 0 else blocks.tadr_negative) * m * period / 8
        offset += blocks.tadr_inl_s.get(m, 0.0)
        y = -blocks.tadr_gain * (x - blocks.tadr_null_s - offset)
        error = blocks.tdc(y)

        # The error is kept unwrapped, as a tri-state PFD keeps the sign of an error beyond one
        # reference period. An error past half a period is recorded, because there the pairing
        # of edges is no longer the model's.
        if abs(x) > 0.5 / REFERENCE_HZ:
            self.slipped = True

        # logic bookkeeping
        skipped = self.acquiring and self.normalize and not self.pull and step_value != 0
        self.words.append(0 if skipped else error)
        self.pending.append((error, step_value, self.codes.upper, moved, self.dither, skipped))
        captured = self.pending.pop(0) if len(self.pending) > self.capture else None
        lock = self.detector.lock
        if captured is not None:
            lock = self.detector.clock(captured[0], hold=captured[5])
            if self.lms_on:
                self.lms.clock(*captured[:4], self.lms_before)
            else:
                self.lms.hold()
            self.lms_before = captured[:2]
        self.last_captured = captured

        trace = self.trace
        trace.lag.append(self.lag)
        trace.x.append(x)
        trace.error.append(error)
        trace.modulus.append(modulus)
        trace.n_command.append(n_command)
        trace.period.append(period)
        trace.dco_fine.append(dco_fine)
        trace.fine_raw.append(raw)
        trace.m.append(m)
        trace.lock.append(int(lock))

        # divider edge k + 1
        self.lag += modulus * period - 1.0 / REFERENCE_HZ
        self.time += 1.0 / REFERENCE_HZ
        self.cycle += 1
        return error

    def run(self, cycles):
        for _ in range(cycles):
            self.step()


# Start-up sequence

@dataclass
class Sequence:
    """Cycle counts of the sequencer's steps, in reference cycles."""
    power_up: int = 512 + 8      # bias wait of 32 steps of 16 cycles, clk_fb and settings checks
    search_trial: int = 32 + 800 + 5   # settle, window, drain and decide
    trim_code: int = 64
    trim_codes: int = 16         # every code read, the worst case, without a ramp model
    pull_cycles: int = 1024
    acquire_max: int = 4096
    measure_max: int = 2048
    dco_average: int = 128
    dco_settle: int = 512
    dco_probe: int = 1 << 16     # N / 256
    lms_minimum: int = 2048
    lms_max: int = 16384
    track_max: int = 4096


STEPS = ("power_up", "band_search", "trim", "acquire", "dco_gain", "lms", "tdc_gain", "dco_gain_trained",
         "track")


@dataclass
class StartUp:
    band: int
    search_counts: dict
    tdc_gain: int
    dco_gain: int
    gains: tuple
    lock_cycle: int
    steps: dict
    loop: Loop

    @property
    def lock_time_us(self):
        return self.lock_cycle / REFERENCE_HZ * 1e6


def fine_start(count_error, dco_gain, dco_preset=FINE_MID):
    """Fine word that cancels a count error (4 fraction bits) through the DCO gain; 2621 / 2^24 is 1 / 6400."""
    level = ((count_error * dco_gain * 2621) >> 24) + dco_preset
    return clamp(level, 0, FINE_CODES - 1)


def count_clk_fb(blocks, band, gate, phase):
    """clk_fb edges at modulus 32 during gate reference cycles, at fine mid-code."""
    return int(math.floor(blocks.dco_hz(band, FINE_MID) * gate / REFERENCE_HZ / 32 + phase))


class StartFailure(ModelError):
    """A sequencer step timed out or a check failed; failure is the sequencer's code."""

    def __init__(self, message, failure, loop=None):
        super().__init__(f"{message} (failure {failure})")
        self.failure = failure
        self.loop = loop


def cold_start(blocks, registers, sequence=None, seed=1, latency=LATENCY, drift_after_search=0.0,
               report=None):
    """Run the sequencer's steps from power-up to LOCKED; raise StartFailure as it would fail."""
    sequence = sequence or Sequence()
    report = report or (lambda step, loop: None)
    rng = random.Random(seed)
    steps = {"power_up": sequence.power_up}

    # band search aimed at the spread centre
    depth = registers.spread_step * registers.spread_half if registers.spread else 0
    target = search_target(registers.word - (depth >> 1))
    band, trials, counts = band_search(
        lambda b: count_clk_fb(blocks, b, 800, rng.random()), target)
    steps["band_search"] = len(trials) * sequence.search_trial + 1
    report(f"band {band}", None)
    failure = search_failure(band, counts, target, registers.search_margin)
    if failure:
        side = "below band 0" if failure == 3 else "above band 31"
        raise StartFailure(f"the band search's target lies {side} by more than the margin", failure)
    steps["trim"] = sequence.trim_codes * sequence.trim_code

    # acquisition gear from the fine word that cancels the kept band's count error, pulling in first
    start_word = fine_start(search_target(registers.word) - counts[band] * 16, registers.dco_gain,
                            registers.dco_preset)
    blocks = replace(blocks, drift_hz_per_s=drift_after_search)
    loop = Loop(blocks, registers, band=band, seed=seed, latency=latency,
                lag_s=rng.uniform(-0.2, 0.2) / REFERENCE_HZ, preset=start_word)

    def wait(limit, done, failure, message):
        start = loop.cycle
        while not done(loop.cycle - start):
            if loop.cycle - start >= limit:
                raise StartFailure(message, failure, loop)
            loop.step()
        return loop.cycle - start

    loop.pull = True
    loop.acquiring = True
    loop.acquisition = True
    loop.run(sequence.pull_cycles)
    loop.pull = False
    steps["acquire"] = sequence.pull_cycles + wait(
        sequence.acquire_max - sequence.pull_cycles, lambda _: loop.detector.lock, 6, "acquisition timed out")
    loop.acquiring = False
    report("acquire", loop)

    # DCO gain: the integral's move for a word step of N / 256
    def measure_dco_gain(name):
        start = loop.cycle
        sign = -1 if registers.loop_sign else 1
        before = after = 0
        for _ in range(sequence.dco_average):
            loop.step()
            before += sign * loop.filter.integral
        loop.probe = sequence.dco_probe
        loop.run(sequence.dco_settle)
        for _ in range(sequence.dco_average):
            loop.step()
            after += sign * loop.filter.integral
        loop.probe = 0
        difference = after - before
        gain = 0 if difference < 0 else (difference >> 15) & 0xFFFF
        steps[name] = loop.cycle - start + 1
        report(f"DCO gain {gain}", loop)
        if gain == 0:
            raise StartFailure("DCO gain measurement read zero", 8, loop)
        loop.dco_measured = gain
        loop.use_dco_measured = True
        return gain

    measure_dco_gain("dco_gain")
    loop.acquisition = False

    # LMS on the training word, after a pull-in with the LMS held
    loop.training = True
    loop.pull = True
    loop.run(sequence.pull_cycles)
    loop.pull = False
    loop.lms_on = True
    steps["lms"] = sequence.pull_cycles + wait(
        sequence.lms_max - sequence.pull_cycles,
        lambda cycles: loop.lms.failed or (loop.lms.settled and cycles + sequence.pull_cycles >= sequence.lms_minimum),
        10, "the LMS did not settle")
    if loop.lms.failed:
        raise StartFailure(f"an LMS gain left its range: {loop.lms.gains()}", 9, loop)
    report(f"LMS gains {loop.lms.gains()}", loop)

    # TDC gain on the training word with the LMS held, after the LMS so the word stays in range
    loop.lms_on = False
    start = loop.cycle
    dither = TdcGain()
    correlation = 0
    for index in range(TdcGain.CYCLES + TdcCorrelator.LAG + 1):
        loop.dither = dither.next() if index < TdcGain.CYCLES + TdcCorrelator.LAG else 0
        loop.step()
        captured = loop.last_captured
        if captured is not None and captured[4] and index - CAPTURE < TdcGain.CYCLES:
            correlation += captured[0] if captured[4] > 0 else -captured[0]
    loop.dither = 0
    tdc_gain = TdcGain.gain(correlation)
    steps["tdc_gain"] = loop.cycle - start
    report(f"TDC gain {tdc_gain}", loop)
    if tdc_gain == 0:
        raise StartFailure("TDC gain measurement read zero", 7, loop)
    loop.tdc_measured = tdc_gain
    loop.use_measured = True

    # DCO gain again on the training word, now that the branch gains no longer bias the loop
    dco_gain = measure_dco_gain("dco_gain_trained")

    # Return to the commanded word in the acquisition gear, pulling in first, with a fresh lock
    # count. The DCO gain was measured before the branch gains were trained, so the return can
    # leave a step of several MHz, which the tracking gear slews too slowly. The tracking gear
    # takes over at LOCKED.
    loop.detector = LockDetect(registers.lock_count)
    loop.training = False
    loop.pull = True
    loop.run(sequence.pull_cycles)
    loop.pull = False
    steps["track"] = sequence.pull_cycles + wait(
        sequence.track_max - sequence.pull_cycles, lambda _: loop.detector.lock, 11, "tracking lock timed out")
    loop.tracking = True
    loop.spread.enabled = registers.spread
    total = sum(steps.values())
    return StartUp(band, counts, tdc_gain, dco_gain, loop.lms.gains(), total, steps, loop)


# Figures

def closed_loop(kp, ki, blocks, band, code=FINE_MID, latency=LATENCY, frequencies=None,
                fraction_bits=FILTER_FRACTION_BITS):
    """Reference-to-output phase transfer of the sampled loop at the given frequencies (Hz)."""
    if frequencies is None:
        frequencies = np.logspace(4, math.log10(0.499 * REFERENCE_HZ), 3000)
    frequencies = np.asarray(frequencies, dtype=float)
    f0 = blocks.dco_hz(band, code)
    slope = blocks.fine_hz_per_code[band] + 2 * blocks.fine_curvature * (code - FINE_MID)
    gain = slope / REFERENCE_HZ / f0 * blocks.tadr_gain / blocks.tdc_lsb_s
    p, i = kp / (1 << fraction_bits), ki / (1 << fraction_bits)
    z = np.exp(2j * np.pi * frequencies / REFERENCE_HZ)
    open_loop = gain * (p + i / (1 - 1 / z)) * z ** (-latency) / (z - 1)
    return frequencies, open_loop / (1 + open_loop)


def bandwidth_and_peaking(frequencies, transfer):
    """-3 dB bandwidth (Hz) and peaking (dB) of a low-pass transfer sampled from low frequency up."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if frequencies.ndim != 1 or frequencies.shape != magnitude.shape or frequencies.size < 3:
        raise ModelError("a transfer needs equal 1-D frequency and value arrays")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitude))):
        raise ModelError("the transfer holds NaN or infinite values")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("frequencies must rise")
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-30))
    if abs(decibels[0]) > 0.1:
        raise ModelError(f"the transfer is {decibels[0]:.2f} dB at its lowest frequency, not unity")
    below = np.nonzero(decibels < -3.0)[0]
    if below.size == 0:
        raise ModelError("the transfer never falls 3 dB")
    index = below[0]
    low, high = decibels[index - 1], decibels[index]
    fraction = (-3.0 - low) / (high - low)
    corner = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** fraction
    return float(corner), float(max(decibels.max(), 0.0))


def window_frequency_error(lag, moduli, n_command, window=500, stride=50):
    """Largest difference (ppm) of output and commanded frequency, each averaged over one window.

    lag[k] is the divider edge k less k reference periods, moduli[k] and n_command[k] the
    modulus and commanded ratio of interval k. Windows of window intervals step by stride.
    """
    lag = np.asarray(lag, dtype=float)
    moduli = np.asarray(moduli, dtype=float)
    n_command = np.asarray(n_command, dtype=float)
    if not (lag.shape == moduli.shape == n_command.shape) or lag.ndim != 1:
        raise ModelError("lag, moduli and command need one value a cycle each")
    if lag.size < window + 1:
        raise ModelError(f"{lag.size} cycles are fewer than one {window}-cycle window")
    if not (np.all(np.isfinite(lag)) and np.all(np.isfinite(moduli)) and np.all(np.isfinite(n_command))):
        raise ModelError("the frequency data hold NaN or infinite values")
    counts = np.concatenate([[0.0], np.cumsum(moduli)])
    commands = np.concatenate([[0.0], np.cumsum(n_command)])
    worst = 0.0
    for start in range(0, lag.size - window, stride):
        end = start + window
        span = window / REFERENCE_HZ + lag[end] - lag[start]
        output = (counts[end] - counts[start]) / span
        commanded = (commands[end] - commands[start]) / window * REFERENCE_HZ
        worst = max(worst, abs(output / commanded - 1.0))
    return worst * 1e6


def fine_clipping(fine_raw):
    """Cycles whose unclipped DCO fine word lies outside 0 to 511."""
    raw = np.asarray(fine_raw)
    return int(np.count_nonzero((raw < 0) | (raw > FINE_CODES - 1)))


# Transistor-loop comparison

def step_response(blocks, presets, initial_error_s, cycles, latency=LATENCY, frequency_error_hz=0.0):
    """The model's input-referred phase error per reference cycle after an initial error.

    presets holds the loop bench's logic parameters (NINT, FRAC, BAND, DCO_FINE_PRESET,
    DCO_FINE_FRACTION in 1/256 of a code, KP and KI with 12 fraction bits, LOOP_SIGN, FINE_GAIN,
    GAIN_POS, GAIN_NEG and FINE_OFFSET in whole codes). The DCO sits frequency_error_hz from the
    commanded frequency at the preset code and its fraction, and the first comparison sees
    initial_error_s on top of the TADR's null. The errors are taken from the phase where the loop
    settles, the mean of the last ten cycles, as the benches take the run's. No noise is added.
    """
    missing = [key for key in ("NINT", "FRAC", "BAND", "DCO_FINE_PRESET", "KP", "KI", "LOOP_SIGN",
                               "FINE_GAIN") if key not in presets]
    if missing:
        raise ModelError(f"presets lack {', '.join(missing)}")
    fine_gain = presets["FINE_GAIN"]
    word = (presets["NINT"] << FRACTION_BITS) + presets["FRAC"]
    registers = Registers(word=word, kp_acquire=presets["KP"], ki_acquire=presets["KI"],
                          dco_preset=presets["DCO_FINE_PRESET"], fine_gain=fine_gain << GAIN_FRACTION_BITS,
                          gain_pos=presets.get("GAIN_POS", fine_gain) << GAIN_FRACTION_BITS,
                          gain_neg=presets.get("GAIN_NEG", fine_gain) << GAIN_FRACTION_BITS,
                          fine_offset=presets.get("FINE_OFFSET", 32),
                          loop_sign=1 if presets["LOOP_SIGN"] < 0 else 0,
                          lock_count=presets.get("LOCK_COUNT", 64), spread=False)

    # move the preset band so that the preset code and fraction give the commanded frequency
    # plus the error
    band, code = presets["BAND"], presets["DCO_FINE_PRESET"]
    fraction = presets.get("DCO_FINE_FRACTION", 0)
    if not 0 <= fraction < 256:
        raise ModelError(f"fine fraction {fraction} is outside 0 to 255")
    quiet = replace(blocks, noise_s=0.0)
    target = word / FRACTION_ONE * REFERENCE_HZ + frequency_error_hz
    shifted = list(quiet.band_hz)
    shifted[band] += target - quiet.dco_hz(band, code + fraction / 256)
    quiet = replace(quiet, band_hz=tuple(shifted))

    loop = Loop(quiet, registers, band=band, latency=latency, capture=min(CAPTURE, latency))
    loop.normalize = False
    null = quiet.tadr_null_s + quiet.tdc_offset_s / -quiet.tadr_gain
    loop.lag = initial_error_s + null + registers.fine_offset * quiet.fine_dtc_lsb_s

    # The fraction rides beside the preset from the first edge, as the co-simulation feeds it
    # forward, because the integral is cleared until the filter's warm-up ends.
    loop.filter.preset += fraction << (FILTER_FRACTION_BITS - 8)
    loop.run(cycles)

    trace = loop.trace
    shifts = [(quiet.tadr_positive if m >= 0 else quiet.tadr_negative) * m * period / 8
              for m, period in zip(trace.m, trace.period)]
    errors = np.array(trace.x) - null - np.array(shifts)
    return errors - float(np.mean(errors[-10:]))


def agreement_pct(model_errors, run_errors, step):
    """Largest cycle-by-cycle difference of two error sequences, as a percentage of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    run_errors = np.asarray(run_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != run_errors.shape or model_errors.size == 0:
        raise ModelError("the model and the run need one error each for every cycle")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(run_errors))):
        raise ModelError("an error sequence holds NaN or infinite values")
    if not (math.isfinite(step) and step != 0):
        raise ModelError("the step must be finite and nonzero")
    return float(np.max(np.abs(model_errors - run_errors)) / abs(step) * 100)


def triangles(loop, count=3):
    """Run whole spread periods after lock and return the largest 5 us window error in ppm."""
    start = len(loop.trace.lag)
    period = 2 * loop.spread.depth / loop.spread.step
    loop.run(int(math.ceil(count * period)) + 1)
    trace = loop.trace
    return window_frequency_error(trace.lag[start:], trace.modulus[start:], trace.n_command[start:])


def figures(blocks, registers=None, seed=1, latency=LATENCY, report=None):
    """bandwidth_mhz, peaking_db, freq_error_ppm and lock_time_us of one corner's blocks."""
    registers = registers or Registers()
    start = cold_start(blocks, registers, seed=seed, latency=latency, report=report)
    loop = start.loop
    code = int(round(float(np.mean(loop.trace.dco_fine[-64:]))))
    kp, ki = loop.kp_ki
    frequencies, transfer = closed_loop(kp, ki, blocks, start.band, code, latency)
    bandwidth, peaking = bandwidth_and_peaking(frequencies, transfer)
    first = len(loop.trace.lag)
    error = triangles(loop)
    clipped = fine_clipping(loop.trace.fine_raw[first:])
    return {
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "freq_error_ppm": error,
        "lock_time_us": start.lock_time_us,
        "band": start.band,
        "fine_clipped_cycles": clipped,
        "lost_lock_cycles": int(len(loop.trace.lock[first:]) - sum(loop.trace.lock[first:])),
    }


# Figures at the block spreads

SPREADS = {
    "fine_dtc_lsb_s": (0.11e-12, 0.17e-12, 0.293e-12, 0.5e-12),
    "tdc_lsb_s": (7e-12, 21e-12),
    "fine_hz_per_code": (200e3, 320e3),
    "band_step_hz": (10.5e6, 20e6),
}


def spread_blocks(fine_dtc_lsb_s, tdc_lsb_s, fine_hz_per_code, band_step_hz, n=PRODUCT_N):
    """Typical blocks with one corner of the block spreads, the target a third of a band step above a band."""
    centre = (n - SPREAD_DEPTH * n / 2) * REFERENCE_HZ
    bands = tuple(centre + (band - 16 - 1 / 3) * band_step_hz for band in range(32))
    return Blocks(band_hz=bands, fine_hz_per_code=(fine_hz_per_code,) * 32, fine_dtc_lsb_s=fine_dtc_lsb_s,
                  tdc_lsb_s=tdc_lsb_s)


def spread_table(registers=None, say=print):
    """Print the four figures with the register defaults at every corner of the block spreads."""
    registers = registers or Registers()
    names = list(SPREADS)
    rows = []
    say(f"{'fine LSB':>9} {'TDC LSB':>8} {'kHz/code':>9} {'band step':>9}  {'BW MHz':>7} {'peak dB':>7} "
        f"{'ppm':>6} {'lock us':>8}")
    corners = [()]
    for name in names:
        corners = [corner + (value,) for corner in corners for value in SPREADS[name]]
    for corner in corners:
        settings = dict(zip(names, corner))
        label = (f"{settings['fine_dtc_lsb_s'] * 1e12:7.3f}ps {settings['tdc_lsb_s'] * 1e12:6.0f}ps "
                 f"{settings['fine_hz_per_code'] / 1e3:9.0f} {settings['band_step_hz'] / 1e6:7.1f}MHz")
        try:
            result = figures(spread_blocks(**settings), registers)
        except StartFailure as failure:
            rows.append((settings, None, failure.failure))
            say(f"{label}  start-up fails with failure {failure.failure}")
            continue
        rows.append((settings, result, None))
        say(f"{label}  {result['bandwidth_mhz']:7.2f} {result['peaking_db']:7.2f} {result['freq_error_ppm']:6.2f} "
            f"{result['lock_time_us']:8.1f}")
    return rows


if __name__ == "__main__":
    spread_table()
