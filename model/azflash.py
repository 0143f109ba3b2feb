"""Behavioural model of the azflash window flash ADC, built from block figures."""

from dataclasses import dataclass

import numpy as np

LSB = 8e-3
IDEAL = 0.576 + LSB * np.arange(7)


@dataclass
class Slice:
    """One comparator slice, every figure in volts or volts per volt."""

    ideal: float           # ideal threshold, the nominal tap
    ladder_error: float    # tap minus ideal
    gain: float            # vin to latch input at the latch instant, with the doubling of the plate swap
    residue: float         # latch input at vin equal to the tap: injection and what auto-zero leaves
    latch_offset: float    # latch input at which the StrongARM decides either way
    noise: float           # input-referred rms noise of one decision

    @property
    def tap(self):
        return self.ideal + self.ladder_error

    @property
    def threshold(self):
        # the latch flips where gain * (vin - tap) + residue = latch_offset
        return self.tap + (self.latch_offset - self.residue) / self.gain


def thresholds(slices):
    return np.array([s.threshold for s in slices])


def bubble_corrected_code(levels):
    """Majority of each level and its neighbours (1 below, 0 above), then the highest level left at 1."""
    levels = np.asarray(levels, dtype=bool)
    count = levels.shape[-1]
    below = np.concatenate([np.ones(levels.shape[:-1] + (1,), bool), levels[..., :-1]], axis=-1)
    above = np.concatenate([levels[..., 1:], np.zeros(levels.shape[:-1] + (1,), bool)], axis=-1)
    majority = (below & levels) | (levels & above) | (below & above)
    position = np.arange(1, count + 1)
    return np.max(np.where(majority, position, 0), axis=-1)


def ramp_codes(slices, samples, seed, margin=LSB):
    """Codes of a slow ramp from one LSB below the first threshold to one above the last."""
    levels = thresholds(slices)
    noise = np.array([s.noise for s in slices])
    vin = np.linspace(levels.min() - margin, levels.max() + margin, samples)
    rng = np.random.default_rng(seed)
    decisions = vin[:, None] + rng.standard_normal((samples, len(slices))) * noise > levels
    return vin, bubble_corrected_code(decisions)


def linearity(vin, codes, bits=3):
    """DNL and INL of codes 1 to 2**bits - 2 from a uniform ramp's histogram, in LSB.

    The LSB is the mean width of those codes, so the end points fit exactly.
    """
    top = 2 ** bits - 1
    counts = np.bincount(codes, minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise ValueError("the ramp does not reach both end codes")
    step = (vin[-1] - vin[0]) / (len(vin) - 1)
    widths = counts[1:top] * step
    dnl = widths / widths.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return dnl, inl
