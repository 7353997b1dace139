#!/usr/bin/env python3
"""Post-processing of the adc deck: codes, linearity, calibration, power."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import flips, netlist  # noqa: E402
from model import converter, linearity  # noqa: E402

PERIOD = 2e-6
UNTRIMMED_SAMPLES = [4.5e-6 + PERIOD * k for k in range(8)]
TRIMMED_SAMPLES = [52.5e-6 + PERIOD * k for k in range(8)]
# after the servo's seven conversions, a ramp of 27 conversions across the 512 carry
CARRY_SAMPLES = [82.5e-6 + PERIOD * k for k in range(27)]
SECOND_RESET = 20.6e-6
SIGNALS = ["clk", "rst_n", "done", "cal_done", *[f"d{bit}" for bit in range(9, -1, -1)],
           "trim_out2", "trim_out1", "trim_out0", "inp_src", "inn_src", "topp", "topn", "dly_out",
           "i_vdd", "i_vref", "vdd", "vref", *[f"bp{bit}" for bit in range(8, -1, -1)],
           *[f"bn{bit}" for bit in range(8, -1, -1)], "trim2", "trim1", "trim0", "outp", "valid"]
FLIP_BEFORE = 1e-9
# decisions below this common mode measure the offset late in a conversion
LOW_COMMON = 0.3
FLIP_AFTER = 20e-9


def read_record(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise ValueError(f"{path}: expected {len(SIGNALS)} waveforms, found {data.shape[1] // 2 if data.ndim == 2 else 0}")
    record = {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    record["time"] = data[:, 0]
    return record


def crossings(time, wave, level, rising=True, after=0.0):
    above = wave > level
    change = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    times = time[change + 1]
    return times[times > after]


def at(record, name, when):
    return float(np.interp(when, record["time"], record[name]))


def bits_at(record, prefix, count, when, half):
    """The number that signals prefix0..prefix{count-1}, bit 0 first, read as logic at a time."""
    return sum((at(record, f"{prefix}{bit}", when) > half) << bit for bit in range(count))


def code_at(record, when, half):
    return bits_at(record, "d", 10, when, half)


def conversions(record, samples, half):
    """Differential input at each sampling edge and the code that DONE then gives."""
    done = crossings(record["time"], record["done"], half)
    inputs, codes = [], []
    for sample in samples:
        following = done[(done > sample) & (done < sample + 1.5e-6)]
        if following.size == 0:
            raise RuntimeError(f"no DONE after the sample at {sample * 1e6:.2f} us")
        inputs.append(at(record, "inp_src", sample) - at(record, "inn_src", sample))
        codes.append(code_at(record, following[0] + 2e-9, half))
    return np.array(inputs), np.array(codes)


def flip_steps(record, network, release, calibrated, half):
    """TOPP - TOPN step at each calibration flip, as run and as the capacitors give it."""
    time = record["time"]
    result = []
    for fall in crossings(time, record["clk"], half, rising=False, after=release):
        if fall > calibrated:
            break
        delayed = crossings(time, record["dly_out"], half, after=fall)
        if delayed.size == 0:
            raise RuntimeError(f"no delay after the clock fall at {fall * 1e6:.2f} us")
        before, after = delayed[0] - FLIP_BEFORE, delayed[0] + FLIP_AFTER
        measured = ((at(record, "topp", after) - at(record, "topn", after))
                    - (at(record, "topp", before) - at(record, "topn", before)))
        plates = {f"b{side}{bit}": at(record, f"b{side}{bit}", after) - at(record, f"b{side}{bit}", before)
                  for side in "pn" for bit in range(9)}
        trim = bits_at(record, "trim", 3, delayed[0], half)
        result.append((measured, flips.top_step(network, trim, plates)))
    return result


def decisions(record, start, stop, half):
    """Every decision in [start, stop]: TOPP - TOPN and the common mode as it begins, and its outcome."""
    time = record["time"]
    begins = crossings(time, record["dly_out"], half, after=start)
    found = []
    for strobe in crossings(time, record["valid"], half, after=start):
        if strobe > stop:
            break
        begun = begins[begins < strobe]
        if begun.size == 0:
            raise RuntimeError(f"no delay before the decision at {strobe * 1e6:.3f} us")
        top_p, top_n = at(record, "topp", begun[-1]), at(record, "topn", begun[-1])
        found.append((top_p - top_n, (top_p + top_n) / 2, at(record, "outp", strobe + 1e-9) > half))
    if not found:
        raise RuntimeError(f"no decision between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return found


def against_sign(found):
    """Largest abs(TOPP - TOPN) at the start of a decision whose outcome has the other sign, and
    how many such decisions there are; (0, 0) when every decision followed its sign."""
    if not found:
        raise ValueError("no decision to judge")
    wrong = [abs(difference) for difference, _, bit in found if difference != 0 and (difference > 0) != bit]
    return max(wrong, default=0.0), len(wrong)


def measured_offset(found):
    """Offset that the decisions allow (middle of their bounds), its bracket and common mode."""
    low, high = converter.offset_bounds([(difference, bit) for difference, _, bit in found])
    return (low + high) / 2, high - low, float(np.mean([common for _, common, _ in found]))


def carry(record, inputs_t, codes_t, half):
    """Code widths across the 512 carry from the ramp after the servo, in the trimmed pass's LSB."""
    inputs_c, codes_c = conversions(record, CARRY_SAMPLES, half)
    print(f"codes_carry = {' '.join(str(code) for code in codes_c)}".replace(" = ", ": ", 1))
    lsb = 1 / linearity.best_fit(inputs_t, codes_t)[0]
    widths = linearity.staircase_widths(inputs_c, codes_c, lsb)
    if 511 not in widths or 512 not in widths:
        raise RuntimeError(f"the carry ramp does not straddle 511 and 512: codes {codes_c.min()} to {codes_c.max()}")
    print(f"carry_ramp_lsb = {(inputs_c[-1] - inputs_c[0]) / lsb:.3f}")
    print(f"carry_codes_missing = {sum(width == 0 for width in widths.values())}")
    print(f"carry_width_max_lsb = {max(widths.values()):.3f}")
    print(f"carry_width_min_lsb = {min(widths.values()):.3f}")
    print(f"carry_width_511_lsb = {widths[511]:.3f}")
    print(f"carry_width_512_lsb = {widths[512]:.3f}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    record = read_record(folder / "adc.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    half = vdd / 2
    nominal_lsb = 2 * vref / 1024
    time = record["time"]

    inputs_u, codes_u = conversions(record, UNTRIMMED_SAMPLES, half)
    inputs_t, codes_t = conversions(record, TRIMMED_SAMPLES, half)
    for label, codes in (("untrimmed", codes_u), ("trimmed", codes_t)):
        print(f"codes_{label} = {' '.join(str(code) for code in codes)}".replace(" = ", ": ", 1))

    print(f"inl_untrimmed_max_lsb = {linearity.worst(linearity.inl(inputs_u, codes_u)):.4f}")
    print(f"inl_max_lsb = {linearity.worst(linearity.inl(inputs_t, codes_t)):.4f}")
    print(f"offset_lsb = {linearity.offset_lsb(inputs_u, codes_u):.4f}")
    print(f"gain = {linearity.gain(inputs_t, codes_t, nominal_lsb):.5f}")

    release = crossings(time, record["rst_n"], half, after=SECOND_RESET)
    calibrated = crossings(time, record["cal_done"], half, after=SECOND_RESET)
    if release.size == 0 or calibrated.size == 0:
        raise RuntimeError("the second reset was not released, or CAL_DONE never rose after it")
    clock_rises = crossings(time, record["clk"], half, after=release[0])
    periods = int(np.count_nonzero(clock_rises <= calibrated[0] + 5e-9))
    print(f"cal_periods = {periods}")
    trim = bits_at(record, "trim_out", 3, TRIMMED_SAMPLES[0], half)
    print(f"trim_code = {trim}")

    network = flips.converter_network(
        netlist.read_subcircuits((folder / "run.sp").read_text() + "\n" + (folder / "cells.spice").read_text()),
        netlist.read_show((folder / "caps.txt").read_text()), netlist.read_show((folder / "devices.txt").read_text()))
    for name, value in network.groups.items():
        print(f"cap_{name}_ff = {value * 1e15:.4f}")
    for name, value in network.parasitics.items():
        print(f"{name}_ff = {value * 1e15:.4f}")

    errors = []
    for measured, predicted in flip_steps(record, network, release[0], calibrated[0], half):
        print(f"flip_step_lsb = {measured / nominal_lsb:.4f}")
        print(f"flip_predicted_lsb = {predicted / nominal_lsb:.4f}")
        errors.append(abs(measured - predicted) / nominal_lsb)
    if not errors:
        raise RuntimeError("no calibration flip was found")
    print(f"flip_error_max_lsb = {max(errors):.4f}")

    # the comparator's offset, measured in this run: at the calibration's common mode from its
    # decisions, and low in the conversion from the untrimmed pass's late decisions
    offsets = []
    for label, found in (("cal", decisions(record, release[0], calibrated[0], half)),
                         ("low", [entry for entry in decisions(record, UNTRIMMED_SAMPLES[0], SECOND_RESET, half)
                                  if entry[1] < LOW_COMMON])):
        offset, bracket, common = measured_offset(found)
        print(f"{label}_offset_lsb = {offset / nominal_lsb:.4f}")
        print(f"{label}_offset_bracket_lsb = {bracket / nominal_lsb:.4f}")
        print(f"{label}_offset_common_v = {common:.4f}")
        offsets.append((common, offset))
    offsets.sort()
    comparator = converter.Comparator(np.array([common for common, _ in offsets]),
                                      np.array([offset for _, offset in offsets]), np.zeros(2))

    # kickback: without mismatch the comparator has no offset, so a decision that goes against
    # the sign of TOPP - TOPN as it begins was turned by what the plates picked up
    deck = (folder / "run.sp").read_text()
    if not netlist.mismatch_drawn(deck):
        passes = (decisions(record, UNTRIMMED_SAMPLES[0], SECOND_RESET, half)
                  + decisions(record, TRIMMED_SAMPLES[0], time[-1], half))
        largest, count = against_sign(passes)
        print(f"wrong_sign_decisions = {count}")
        print(f"wrong_sign_max_lsb = {largest / nominal_lsb:.4f}")

    vcm = float(os.environ["SIGNOFF_VCM"])
    plate_vref = at(record, "vref", TRIMMED_SAMPLES[0])
    # the model with this run's capacitors and measured offsets
    model = converter.Converter(converter.weight_table(flips.branches(network)), plate_vref, vcm, comparator)
    for label, inputs, codes, code in (("untrimmed", inputs_u, codes_u, 0), ("trimmed", inputs_t, codes_t, trim)):
        modelled = model.convert(inputs, code)
        print(f"model_codes_{label} = {' '.join(str(value) for value in modelled)}".replace(" = ", ": ", 1))
        error = linearity.worst(modelled - codes)
        print(f"model_err{'' if label == 'trimmed' else '_untrimmed'}_max_lsb = {error:.0f}")

    # the 512 carry after trim, in the runs with mismatch: every code there present, none too wide
    if os.environ.get("SIGNOFF_SEED"):
        carry(record, inputs_t, codes_t, half)
    elif time[-1] > CARRY_SAMPLES[0]:
        raise RuntimeError("a run without mismatch went on to the carry ramp")
    else:
        print("carry ramp: not run, this run has no mismatch")

    start = TRIMMED_SAMPLES[0] - 0.5e-6
    power = linearity.average_power(time, [record["i_vdd"], record["i_vref"]], [record["vdd"], record["vref"]],
                                    start, start + 8 * PERIOD)
    print(f"power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    main()
