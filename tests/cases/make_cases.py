# Writes the test cases in tests/cases: wrdata-style waveforms and gain lists
import math
import sys
from pathlib import Path

import numpy

FREQUENCY = 2000.0
AMPLITUDE = 0.4
MIDDLE = 0.6
TAU = 100e-9
LOOP_POLES_HZ = [1e3, 5e6, 50e6]


def wrdata(path, names, columns):
    # Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f"{value: .9e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def sine(time, harmonics):
    # Add harmonics, given as order and level in dBc, to a mid-supply sine
    phase = 2 * math.pi * FREQUENCY * time
    values = MIDDLE + AMPLITUDE * numpy.sin(phase)
    for order, level in harmonics:
        values += AMPLITUDE * 10 ** (level / 20) * numpy.sin(order * phase + 0.3 * order)
    return values


def uniform(stop, step):
    return numpy.arange(round(stop / step) + 1) * step


def first_order(time, start, initial, final, tau):
    # Approach the final value exponentially from the step on
    elapsed = numpy.clip(time - start, 0, None)
    return numpy.where(time < start, initial, final + (initial - final) * numpy.exp(-elapsed / tau))


def write_sines(directory):
    time = uniform(2.25e-3, 2e-6)
    wrdata(directory / "sine_h2_m50.txt", ["time", "v(in)", "v(out)"], [time, sine(time, []), sine(time, [(2, -50)])])
    twice = -50 + 20 * math.log10(2)
    wrdata(directory / "sine_h2_twice.txt", ["time", "v(out)"], [time, sine(time, [(2, twice)])])
    wrdata(directory / "sine_h3_m60.txt", ["time", "v(out)"], [time, sine(time, [(3, -60)])])
    short = uniform(1.5e-3, 2e-6)
    wrdata(directory / "sine_short.txt", ["time", "v(out)"], [short, sine(short, [(2, -50)])])
    coarse = uniform(2.25e-3, 25e-6)
    wrdata(directory / "sine_coarse.txt", ["time", "v(out)"], [coarse, sine(coarse, [])])
    wrdata(directory / "flat_no_sine.txt", ["time", "v(out)"], [time, numpy.full(time.size, MIDDLE)])

    # Step time unevenly, as a record left without linearize would
    steps = numpy.resize([1.5e-6, 2.5e-6, 2e-6, 1e-6, 3e-6], 1200)
    uneven = numpy.concatenate([[0], numpy.cumsum(steps)])
    levels = [(order, 20 * math.log10(ratio)) for order, ratio in [(2, 0.01), (3, 0.005), (5, 0.002), (11, 0.01)]]
    wrdata(directory / "sine_mixed_uneven.txt", ["time", "v(out)"], [uneven, sine(uneven, levels)])


def write_settling(directory):
    # Write a rise at 1 us and a fall at 4 us, each with a 100 ns time constant
    time = uniform(7e-6, 5e-9)
    rise = first_order(time, 1e-6, 0.35, 0.85, TAU)
    values = numpy.where(time < 4e-6, rise, first_order(time, 4e-6, rise[time < 4e-6][-1], 0.35, TAU))
    wrdata(directory / "settle_tau100n.txt", ["time", "v(cs)", "v(idle)"], [time, values, numpy.full(time.size, MIDDLE)])

    # Write a rise with a 1 us time constant, cut off three time constants later
    slow = uniform(4e-6, 10e-9)
    wrdata(directory / "settle_slow.txt", ["time", "v(cs)"], [slow, first_order(slow, 1e-6, 0.35, 0.85, 1e-6)])


def write_broken(directory):
    # Start from a good small record and break it in one way per file
    time = uniform(20e-6, 1e-6)
    good = directory / "wave_good.txt"
    wrdata(good, ["time", "v(a)", "v(b)"], [time, sine(time, []), sine(time + 1e-6, [])])
    text = good.read_text()
    lines = text.splitlines(keepends=True)
    (directory / "wave_empty.txt").write_text("")
    (directory / "wave_truncated.txt").write_text(text[:-9])
    (directory / "wave_short_row.txt").write_text("".join(lines[:-1]) + lines[-1].rsplit(maxsplit=1)[0] + "\n")
    (directory / "wave_garbled.txt").write_text("".join(lines[:6] + [lines[6].replace("e-01", "x-01", 1)] + lines[7:]))
    (directory / "wave_nan.txt").write_text("".join(lines[:6] + [lines[6].replace(lines[6].split()[1], "nan", 1)] + lines[7:]))
    (directory / "wave_time_back.txt").write_text("".join(lines[:6] + [lines[7], lines[6]] + lines[8:]))
    (directory / "wave_few_rows.txt").write_text("".join(lines[:4]))
    (directory / "wave_no_header.txt").write_text("".join(lines[1:]))


def loop_ratios(frequency, gain, poles_hz, input_farad, output_ohm):
    # Give both injection ratios of a loop whose true gain has the given poles
    s = 2j * math.pi * frequency
    loop = gain / numpy.prod([1 + s / (2 * math.pi * pole) for pole in poles_hz], axis=0)
    forward = loop * (1 + s * output_ohm * input_farad)
    voltage_ratio = forward + s * output_ohm * input_farad
    current_ratio = (1 + forward) / (s * output_ohm * input_farad)
    return voltage_ratio, current_ratio


def write_loops(directory):
    # Write three common-mode points of a three-pole loop behind a 10 kohm, 1 pF divider
    frequency = 10 ** (numpy.arange(201) / 20)
    cases = {"loop": [3000, 1500, 2200], "loopinverted": [-3000]}
    for prefix, gains in cases.items():
        for number, gain in enumerate(gains, 1):
            voltage_ratio, current_ratio = loop_ratios(frequency, gain, LOOP_POLES_HZ, 1e-12, 10e3)
            wrdata(directory / f"{prefix}{number}_voltage.txt", ["frequency", "tv_re", "tv_im"],
                   [frequency, voltage_ratio.real, voltage_ratio.imag])
            wrdata(directory / f"{prefix}{number}_current.txt", ["frequency", "ti_re", "ti_im"],
                   [frequency, current_ratio.real, current_ratio.imag])

    # Write a current injection on a grid shifted by a quarter point
    voltage_ratio = loop_ratios(frequency, 3000, LOOP_POLES_HZ, 1e-12, 10e3)[0]
    shifted = frequency * 10 ** (1 / 80)
    current_ratio = loop_ratios(shifted, 3000, LOOP_POLES_HZ, 1e-12, 10e3)[1]
    wrdata(directory / "loopshifted1_voltage.txt", ["frequency", "tv_re", "tv_im"],
           [frequency, voltage_ratio.real, voltage_ratio.imag])
    wrdata(directory / "loopshifted1_current.txt", ["frequency", "ti_re", "ti_im"],
           [shifted, current_ratio.real, current_ratio.imag])


def main():
    directory = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    directory.mkdir(parents=True, exist_ok=True)
    write_sines(directory)
    write_settling(directory)
    write_broken(directory)
    write_loops(directory)


if __name__ == "__main__":
    main()
