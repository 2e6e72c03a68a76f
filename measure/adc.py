"""Converter measurements"""

import math

import numpy as np

BITS = 8
CODES = 2 ** BITS
FULL_SCALE = 1.2
LSB = FULL_SCALE / CODES
COARSE_COMPARATORS = 15
FINE_COMPARATORS = 33


def thermometer(levels, threshold):
    """Bits of a thermometer from sampled voltages, one row per sample."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2:
        raise ValueError(f"thermometer levels need one row per sample, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("thermometer levels hold a value that is not a number")
    return (levels > threshold).astype(int)


def bubbles(bits):
    """Samples whose thermometer is not a run of ones below a run of zeros."""
    bits = np.asarray(bits, dtype=int)
    return int(np.count_nonzero(np.any(np.diff(bits, axis=1) > 0, axis=1)))


def output_codes(coarse_bits, fine_bits):
    """Overlap correction: D = 16 s - 16 + f, clipped to the code range.

    s counts the coarse comparators that read high, and f counts fine comparators 1 to 32; comparator 0 is the
    under-range flag and takes no part in the code.
    """
    coarse_bits, fine_bits = np.asarray(coarse_bits, dtype=int), np.asarray(fine_bits, dtype=int)
    if coarse_bits.ndim != 2 or coarse_bits.shape[1] != COARSE_COMPARATORS:
        raise ValueError(f"coarse bits need {COARSE_COMPARATORS} columns, got shape {coarse_bits.shape}")
    if fine_bits.ndim != 2 or fine_bits.shape[1] != FINE_COMPARATORS:
        raise ValueError(f"fine bits need {FINE_COMPARATORS} columns, got shape {fine_bits.shape}")
    if len(coarse_bits) != len(fine_bits):
        raise ValueError(f"{len(coarse_bits)} coarse samples against {len(fine_bits)} fine samples")
    segment = coarse_bits.sum(axis=1)
    fine = fine_bits[:, 1:].sum(axis=1)
    return np.clip(16 * segment - 16 + fine, 0, CODES - 1)


def out_of_window(fine_bits):
    """Samples that the fine window did not hold: flag 0 low, or every comparator high."""
    fine_bits = np.asarray(fine_bits, dtype=int)
    return int(np.count_nonzero((fine_bits[:, 0] == 0) | (fine_bits.sum(axis=1) == FINE_COMPARATORS)))


def ideal_codes(differential):
    """An ideal 8-bit quantizer, transitions at whole LSB with 127 to 128 at zero."""
    return np.clip(np.floor(np.asarray(differential, dtype=float) / LSB) + CODES // 2, 0, CODES - 1)


def _check_record(codes, cycles):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8:
        raise ValueError(f"a record needs at least 8 samples in one row, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds a value that is not a number")
    if not 0 < cycles < len(codes) / 2 or math.gcd(int(cycles), len(codes)) != 1 or cycles != int(cycles):
        raise ValueError(f"{cycles} cycles in {len(codes)} samples is not a coherent record")
    return codes


def sine_fit(codes, cycles):
    """Least-squares sine at the known frequency: (amplitude, phase in rad, offset), codes = A sin(w n + phase) + C."""
    codes = _check_record(codes, cycles)
    n = np.arange(len(codes))
    angle = 2 * math.pi * cycles * n / len(codes)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine), offset


def spectrum(codes, cycles):
    """One-sided power of bins 0 to N/2 of a coherent record (a sine of amplitude A gives A**2 / 2), and the signal bin."""
    codes = _check_record(codes, cycles)
    count = len(codes)
    power = 2 * np.abs(np.fft.rfft(codes - codes.mean())) ** 2 / count ** 2
    # DC and, for an even record, the half-rate bin have no mirror image
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power, int(cycles)


def sndr_db(codes, cycles):
    power, signal = spectrum(codes, cycles)
    rest = power[1:].sum() - power[signal]
    if rest <= 0:
        return math.inf
    return 10 * math.log10(power[signal] / rest)


def spur_dbc(codes, cycles, bin_index):
    """A bin's power against the signal's."""
    power, signal = spectrum(codes, cycles)
    if not 0 < bin_index < len(power):
        raise ValueError(f"bin {bin_index} is outside the spectrum of {len(codes)} samples")
    if power[bin_index] <= 0:
        return -math.inf
    return 10 * math.log10(power[bin_index] / power[signal])


def sfdr_db(codes, cycles):
    power, signal = spectrum(codes, cycles)
    others = np.delete(power[1:], signal - 1)
    return math.inf if others.max() <= 0 else 10 * math.log10(power[signal] / others.max())


def ideal_sndr_db(amplitude, phase, samples, cycles):
    """SNDR of the ideal quantizer for a sine of this differential amplitude (V) sampled at this phase."""
    n = np.arange(samples)
    differential = amplitude * np.sin(2 * math.pi * cycles * n / samples + phase)
    return sndr_db(ideal_codes(differential), cycles)


def select_errors(bank_on, selects):
    """Samples where a bank that is on has not exactly one select line high, or a bank that is off has any."""
    bank_on = np.asarray(bank_on, dtype=bool)
    high = np.asarray(selects, dtype=int).sum(axis=1)
    if len(high) != len(bank_on):
        raise ValueError(f"{len(bank_on)} bank states against {len(high)} rows of select lines")
    return int(np.count_nonzero(np.where(bank_on, high != 1, high != 0)))
