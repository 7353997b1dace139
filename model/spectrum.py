"""A coherent sine at the converter's input, and the SNDR of the codes it gives."""
import math

import numpy as np


def coherent_cycles(samples, near=0.5):
    """Odd cycle count, prime to the record length, nearest near * samples."""
    target = int(round(near * samples))
    for distance in range(samples):
        for cycles in (target - distance, target + distance):
            if 0 < cycles < samples // 2 and cycles % 2 and math.gcd(cycles, samples) == 1:
                return cycles
    raise ValueError(f"no coherent cycle count for {samples} samples")


def sine(amplitude, cycles, samples, rate, phase=0.3):
    """The input as a function of time, and the sampling times."""
    frequency = cycles * rate / samples
    times = np.arange(samples) / rate
    return (lambda t: amplitude * np.sin(2 * np.pi * frequency * t + phase)), times


def sndr_db(codes, cycles):
    """Signal to noise and distortion of a coherent record: the signal bin against every other
    bin up to half the rate, DC left out."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16 or not np.all(np.isfinite(codes)):
        raise ValueError("need a record of finite codes")
    if not 0 < cycles < codes.size // 2:
        raise ValueError(f"signal bin {cycles} is outside the record's band")
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = power[cycles]
    rest = np.sum(power[1:codes.size // 2]) - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record holds no signal, or nothing besides it")
    return 10 * np.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02
