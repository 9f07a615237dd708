#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spectrum.py    in-band analysis of a coherently sampled bitstream
# ------------------------------------------------------------------------------
"""Spectrum figures of a modulator record whose tone sits on a whole bin.

A Hann window leaves a coherent tone in exactly three bins (k-1, k, k+1), so
the signal and each harmonic are summed over those three, and DC over bins 0
and 1. Every other bin up to the band edge is error.
"""

import math

import numpy as np


def hann(count):
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)


def check_record(samples, signal_bin, osr):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 256 or not np.all(np.isfinite(samples)):
        raise ValueError("record is too short or not finite")
    band = samples.size // (2 * osr)
    if not (3 <= signal_bin <= band - 2):
        raise ValueError(f"signal bin {signal_bin} does not lie inside the band of {band} bins")
    return samples, band


def power_spectrum(samples):
    windowed = (samples - samples.mean()) * hann(samples.size)
    return np.abs(np.fft.rfft(windowed)) ** 2


def analyse(samples, signal_bin, osr, harmonics=5):
    """SNDR, harmonic levels and the in-band error of a coherent record.

    Returns a dict with sndr_db, error_dbc (in-band error with harmonics
    removed, against the signal), hd_dbc {order: level} for each harmonic
    that falls in band (its three bins less the error density under them, and
    no lower than one bin of that density),
    and error_bins, the number of free bins that gave the error density.
    """
    samples, band = check_record(samples, signal_bin, osr)
    spectrum = power_spectrum(samples)
    used = np.zeros(band + 1, dtype=bool)
    used[0:2] = True

    def take(centre):
        bins = [b for b in (centre - 1, centre, centre + 1) if 0 <= b <= band]
        used[bins] = True
        return spectrum[bins].sum()

    signal = take(signal_bin)
    if signal <= 0:
        raise ValueError("no signal at the signal bin")
    harmonic_sums = {}
    for order in range(2, harmonics + 1):
        centre = order * signal_bin
        if centre + 1 > band:
            break
        harmonic_sums[order] = take(centre)
    error_bins = spectrum[:band + 1][~used]
    if error_bins.size < 4 or error_bins.sum() <= 0:
        raise ValueError("no error power in band")

    # The error density from the free bins stands in for the bins under the
    # signal, the harmonics and DC, so the band holds exactly band bins of it.
    density = error_bins.mean()
    error = density * band
    # Unclipped, so that noise in the harmonic bins averages out
    distortion = sum(value - 3 * density for value in harmonic_sums.values())
    if error + distortion <= 0:
        raise ValueError("no error power in band")
    # A harmonic below the error floor reads as one bin of that floor
    hd = {order: 10.0 * math.log10(max(value - 3 * density, density) / signal)
          for order, value in harmonic_sums.items()}
    return {
        "sndr_db": 10.0 * math.log10(signal / (error + distortion)),
        "error_dbc": 10.0 * math.log10(error / signal),
        "hd_dbc": hd,
        "error_bins": int(error_bins.size),
    }


def lowpassed_error(samples, signal_bin, osr, full_scale):
    """In-band error against time: the record through a brick-wall band filter,
    less its own tone, in the units of full_scale.

    Returns (error, index of the largest magnitude, that magnitude). The first
    and last sixteenth of the record are left out of the search, where the
    circular filter rings on the wrap from the record's end to its start.
    """
    samples, band = check_record(samples, signal_bin, osr)
    spectrum = np.fft.rfft(samples - samples.mean())
    spectrum[band + 1:] = 0.0
    spectrum[signal_bin] = 0.0
    error = np.fft.irfft(spectrum, samples.size) * full_scale
    edge = samples.size // 16
    inner = slice(edge, samples.size - edge)
    index = edge + int(np.argmax(np.abs(error[inner])))
    return error, index, float(abs(error[index]))


def decisions(times, values, threshold, sample_times):
    """Logic levels of a waveform at given instants, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.size != values.size or np.any(np.diff(times) < 0):
        raise ValueError("waveform times are missing or out of order")
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.min() < times[0] or sample_times.max() > times[-1]:
        raise ValueError("sample instants lie outside the waveform")
    level = np.interp(sample_times, times, values)
    return np.where(level > threshold, 1.0, -1.0)
