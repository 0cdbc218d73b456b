#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iip3.py   IIP3 from the two-tone transient spectrum
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

from waveform import BenchError, resample, report

TONE1_HZ = 3.5e9
TONE2_HZ = 3.55e9
START_S = 20e-9
LENGTH_S = 80e-9
SAMPLE_HZ = 64 * TONE1_HZ
FLOOR_MARGIN_DB = 10.0
FLOOR_SPAN_HZ = 1e9
COLUMNS = ("v(rfc_src)", "v(tx)")
DATA_FILE = "iip3.txt"


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def spectrum(time, wave):
    """Peak amplitude of each FFT bin over the analysis window, Hann weighted."""
    stop = START_S + LENGTH_S
    if START_S < time[0] or stop > time[-1] * (1 + 1e-9):
        raise BenchError(f"the FFT window {START_S * 1e9:g} to {stop * 1e9:g} ns lies outside "
                         f"the run ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    points = round(LENGTH_S * SAMPLE_HZ)
    grid = START_S + np.arange(points) / SAMPLE_HZ
    samples = resample(time, wave, grid)

    # The periodic Hann window keeps each tone, which lies on a bin, within
    # its own bin and the two beside it.
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    return 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()


def bin_of(freq):
    """FFT bin of freq, which must lie on a bin."""
    index = freq * LENGTH_S
    if abs(index - round(index)) > 1e-6:
        raise BenchError(f"{freq / 1e9:g} GHz does not lie on a bin of the {LENGTH_S * 1e9:g} ns window")
    return round(index)


def dbm(emf):
    """Available power in dBm of a 50 ohm source with this peak EMF."""
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


def floor_level(out, tones):
    """Median amplitude of the bins that hold no product of the two tones.

    Every intermodulation product lies a whole number of tone spacings from
    tone 1. Bins halfway between two such places see neither a product nor
    the Hann skirt of one.
    """
    first, spacing = tones
    span = round(FLOOR_SPAN_HZ * LENGTH_S)
    quiet = [first + offset for offset in range(-span, span + 1)
             if offset % spacing == spacing // 2 and 0 < first + offset < len(out)]
    return float(np.median(out[quiet]))


def figures(table):
    """{name: value}: IIP3 of each side, the lower of the two, and the products' margin over the floor."""
    source = spectrum(table["time"], table["v(rfc_src)"])
    out = spectrum(table["time"], table["v(tx)"])
    tone1, tone2 = bin_of(TONE1_HZ), bin_of(TONE2_HZ)
    low, high = bin_of(2 * TONE1_HZ - TONE2_HZ), bin_of(2 * TONE2_HZ - TONE1_HZ)
    if (tone2 - tone1) % 2 or tone2 - tone1 < 4:
        raise BenchError("the tones must lie an even number of bins apart, at least 4")

    floor = floor_level(out, (tone1, tone2 - tone1))
    values = {}
    margins = []
    for side, tone, product in (("low", tone1, low), ("high", tone2, high)):
        if source[tone] <= 0 or out[tone] <= 0:
            raise BenchError(f"no tone at bin {tone} of the source or the output")
        margin = 20 * math.log10(out[product] / floor) if floor > 0 else math.inf
        if margin < FLOOR_MARGIN_DB:
            raise BenchError(f"the {side} third-order product is {margin:.1f} dB above the "
                             f"numerical floor, less than {FLOOR_MARGIN_DB:g} dB; "
                             "raise the tones or tighten the time step")
        margins.append(margin)
        power = dbm(source[tone])
        values[f"iip3_{side}_dbm"] = power + 10 * math.log10(out[tone] / out[product])
    values["iip3_dbm"] = min(values["iip3_low_dbm"], values["iip3_high_dbm"])
    values["im3_over_floor_db"] = min(margins)
    return values


def main(argv=None):
    return report("iip3.py", "IIP3 of the two-tone transient", DATA_FILE, COLUMNS, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
