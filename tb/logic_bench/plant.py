"""Analog blocks around the logic"""

import math
import random
from dataclasses import dataclass, replace

from arkspread import model

REFERENCE_PERIOD = 1 / model.REFERENCE_HZ
RETIMER_DELAY = 3.7e-9      # div rise to t_div
REFERENCE_DELAY = 3.3e-9    # ref_clk rise to the fine DTC's output at code 0
HIGH_PERIODS = 14           # divider output high time, as the mmd block holds it
RAMP_BITS = 6


class PlantError(RuntimeError):
    """The plant was driven outside what it models."""


def thermometer(error):
    """TDC word whose count of ones less 8 is the error."""
    if not -model.TDC_RANGE <= error <= model.TDC_RANGE:
        raise PlantError(f"TDC error {error} is outside +-{model.TDC_RANGE}")
    return (1 << (error + model.TDC_RANGE)) - 1


@dataclass
class Ramp:
    """Main-ramp crossing in trim mode, timed by the retimer's six sampling instants.

    The crossing after t_div scales with the corner factor and moves by step a code about
    code 8. Instant k lies first + k/2 DCO periods after t_div, so with the reset trim rule
    (early 1, late 4) the window runs from 13.75 to 15.25 periods, 4.51 to 5.00 ns at 3.05 GHz.
    """
    nominal_s: float = 4.75e-9
    scale: float = 1.0
    step: float = 0.04
    first: float = 13.25

    def crossing(self, trim):
        return self.nominal_s * self.scale * (1 + self.step * (trim - 8))

    def instant(self, index, period):
        return (self.first + index / 2) * period

    def word(self, trim, period):
        crossing = self.crossing(trim)
        return sum(1 << index for index in range(RAMP_BITS) if crossing <= self.instant(index, period))

    def first_inside(self, period, early=1, late=4):
        """First trim code, counted up from 0, whose word reads bit early clear and bit late set."""
        for code in range(16):
            word = self.word(code, period)
            if not word >> early & 1 and word >> late & 1:
                return code
        return None


@dataclass
class Codes:
    """Block controls read from the logic just after a clk_fb rise."""
    modulus: int = 30
    coarse: int = 0
    sign: int = 0
    fine: int = 32
    dco_fine: int = 256
    band: int = 16
    trim: int = 8
    trim_mode: int = 0

    @property
    def m(self):
        return -self.coarse if self.sign else self.coarse


@dataclass
class Comparison:
    """One comparison of the divider edge with the reference edge."""
    index: int
    time: float
    codes: Codes
    m: int
    period: float
    residual: float
    error: int
    ramp: int
    pair: int
    ready: int


class Plant:
    """DCO, divider, fine DTC, TADR, TDC and ramp timing, one comparison each clk_fb rise.

    Times are seconds from the start of the run, when ref_clk gives its first rise. Codes
    launched on edge j - 1 (modulus, coarse, sign, trim, trim mode) serve comparison j with
    the fine code launched on edge j, and the DCO word launched on edge j sets interval j.
    """

    def __init__(self, blocks, ramp=None, seed=1, tuning=True, fixed_hz=None, pairing="hold",
                 start_error_s=None, dead=False):
        blocks.check()
        if pairing not in ("hold", "nearest"):
            raise PlantError(f"unknown pairing {pairing!r}")
        if not tuning and not fixed_hz:
            raise PlantError("a DCO with its tuning cut needs a fixed frequency")
        self.blocks = blocks
        self.ramp = ramp or Ramp()
        self.random = random.Random(seed)
        self.tuning = tuning
        self.fixed_hz = fixed_hz
        self.pairing = pairing
        self.start_error_s = start_error_s
        self.dead = dead
        self.phase = 0.0
        self.aligned = False
        self.step_at = None
        self.step_s = 0.0
        self.reference_stop = None
        self.previous = Codes()
        self.pair = None
        self.slips = 0
        self.index = 0

    def period(self, band, code):
        if not self.tuning:
            return 1 / self.fixed_hz
        return 1 / self.blocks.dco_hz(band, code)

    def stop_reference(self, time):
        self.reference_stop = time

    def last_reference_edge(self):
        if self.reference_stop is None:
            raise PlantError("the reference has not been stopped")
        return math.floor(self.reference_stop / REFERENCE_PERIOD) * REFERENCE_PERIOD

    def _nearest(self, arrival):
        return round((arrival - self.phase) / REFERENCE_PERIOD)

    def edge(self, time, codes, ready):
        """Comparison at the clk_fb rise at time; return it and the time of the next rise."""
        blocks = self.blocks
        previous = self.previous
        period = self.period(codes.band, codes.dco_fine)
        m = previous.m
        if abs(m) > model.TADR_CODES:
            raise PlantError(f"coarse code {m} is outside the TADR's range")

        # reference path through the fine DTC
        delay = codes.fine * blocks.fine_dtc_lsb_s
        if blocks.fine_dtc_inl_s:
            delay += blocks.fine_dtc_inl_s[codes.fine]
        t_div = time + RETIMER_DELAY
        arrival = t_div - REFERENCE_DELAY - delay
        shift = (blocks.tadr_positive if m >= 0 else blocks.tadr_negative) * m * period / 8
        shift += blocks.tadr_inl_s.get(m, 0.0)

        # pair with a reference edge, held once the loop runs as a tri-state PFD holds it
        nearest = self._nearest(arrival)
        if not ready or self.pair is None:
            pair = nearest
        elif self.pairing == "hold":
            pair = self.pair + 1
        else:
            pair = nearest
            if pair != self.pair + 1:
                self.slips += 1
        if ready and not self.aligned and self.start_error_s is not None:
            # start as a transistor run starts, near lock with a given error
            self.phase = arrival - pair * REFERENCE_PERIOD - blocks.tadr_null_s - shift - self.start_error_s
            self.aligned = True
        self.pair = pair if ready else None
        if self.step_at is not None and self.index >= self.step_at:
            arrival -= self.step_s

        reference = pair * REFERENCE_PERIOD + self.phase
        residual = arrival - reference - blocks.tadr_null_s - shift
        if self.reference_stop is not None and pair * REFERENCE_PERIOD > self.reference_stop:
            error = -model.TDC_RANGE
        elif previous.trim_mode:
            # UP and DN blocked, so only the INP difference at m = 0 reaches the TDC
            error = blocks.tdc(self.random.gauss(0.0, blocks.noise_s) * blocks.tadr_gain)
        else:
            noisy = residual + self.random.gauss(0.0, blocks.noise_s)
            error = blocks.tdc(-blocks.tadr_gain * noisy)
        ramp = self.ramp.word(previous.trim, period)

        comparison = Comparison(self.index, time, codes, m, period, residual, error, ramp, pair, int(ready))
        self.previous = codes
        self.index += 1
        return comparison, time + previous.modulus * period


def centred(blocks, band, n, offset_hz=0.0, code=model.FINE_MID):
    """Blocks with one band moved so that code gives n reference periods plus offset_hz."""
    bands = list(blocks.band_hz)
    bands[band] += n * model.REFERENCE_HZ + offset_hz - blocks.dco_hz(band, code)
    return replace(blocks, band_hz=tuple(bands))


def count_at(blocks, band, code=model.FINE_MID):
    """clk_fb count of the band search, modulus 32 over 800 reference cycles, unrounded."""
    return blocks.dco_hz(band, code) * 800 / model.REFERENCE_HZ / 32
