"""Converter spectrum from the latch outputs"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import adc, spice_data  # noqa: E402

PARAMETERS = ["bench_period", "bench_first_rise", "bench_first_period", "bench_samples", "bench_cycles",
              "bench_amplitude", "bench_vdd"]


def read_codes(folder):
    """Codes of the record, read from the SR latch outputs at their stable phase."""
    given = spice_data.log_values(folder / "run.log", PARAMETERS)
    period, first_rise, vdd = given["bench_period"], given["bench_first_rise"], given["bench_vdd"]
    first, samples = int(given["bench_first_period"]), int(given["bench_samples"])
    names = (["chan"] + [f"coarse{k}" for k in range(15)] + [f"fine_a{j}" for j in range(33)]
             + [f"fine_b{j}" for j in range(33)])
    columns = spice_data.table(folder / "converter.dat", ["time"] + names)
    time = columns["time"]

    # Read each output half a period after the edge that updates it
    periods = first + np.arange(samples)
    rise = first_rise + periods * period
    channel = spice_data.sample(time, columns["chan"], rise + 0.5 * period) > vdd / 2
    coarse = adc.thermometer(np.column_stack([spice_data.sample(time, columns[f"coarse{k}"], rise + 1.5 * period)
                                              for k in range(15)]), vdd / 2)
    fine_a = np.column_stack([spice_data.sample(time, columns[f"fine_a{j}"], rise + 2.5 * period) for j in range(33)])
    fine_b = np.column_stack([spice_data.sample(time, columns[f"fine_b{j}"], rise + 2.5 * period) for j in range(33)])
    fine = adc.thermometer(np.where(channel[:, None], fine_b, fine_a), vdd / 2)
    return adc.output_codes(coarse, fine), coarse, fine, channel, given


def bank_errors(folder, given):
    """Samples whose banks do not select exactly one segment: bank A is on while B samples, and the other way."""
    period, first_rise, vdd = given["bench_period"], given["bench_first_rise"], given["bench_vdd"]
    periods = int(given["bench_first_period"]) + np.arange(int(given["bench_samples"]))
    names = {channel: [f"xdut.xfine_{channel}.sel{segment}" for segment in range(16)] for channel in "ab"}
    columns = spice_data.table(folder / "banks.dat", ["time", "xdut.a_ref", "xdut.b_ref"] + names["a"] + names["b"])
    instants = first_rise + (periods + 0.5) * period
    errors = 0
    for channel in "ab":
        on = spice_data.sample(columns["time"], columns[f"xdut.{channel}_ref"], instants) > vdd / 2
        selects = adc.thermometer(np.column_stack([spice_data.sample(columns["time"], columns[name], instants)
                                                   for name in names[channel]]), vdd / 2)
        errors += adc.select_errors(on, selects)
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes, coarse, fine, channel, given = read_codes(folder)
    cycles, samples = int(given["bench_cycles"]), int(given["bench_samples"])
    if not 0 < channel.sum() < samples:
        raise SystemExit("converter_post: one channel took every sample, so the channel toggle did not run")
    amplitude, phase, offset = adc.sine_fit(codes, cycles)
    print(f"sndr_db = {adc.sndr_db(codes, cycles):.3f}")
    print(f"sfdr_db = {adc.sfdr_db(codes, cycles):.3f}")
    print(f"half_rate_spur_dbc = {adc.spur_dbc(codes, cycles, samples // 2):.2f}")
    print(f"ideal_sndr_db = {adc.ideal_sndr_db(given['bench_amplitude'], phase, samples, cycles):.3f}")
    print(f"fit_amplitude_lsb = {amplitude:.3f}")
    print(f"fit_offset_lsb = {offset - adc.CODES / 2 + 0.5:.3f}")
    print(f"coarse_bubbles = {adc.bubbles(coarse)}")
    print(f"fine_bubbles = {adc.bubbles(fine)}")
    print(f"out_of_window = {adc.out_of_window(fine)}")
    print(f"select_errors = {bank_errors(folder, given)}")
    np.savetxt(folder / "codes.txt", codes, fmt="%d")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"converter_post: {error}")
