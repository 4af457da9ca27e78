#!/usr/bin/env python3
# halrail input-range sweeps
import argparse
import re
import statistics
import sys
import tomllib
from typing import Callable, NamedTuple

from runs import ROOT, RunFailed, commit, read_values, simulate, write_config, write_page

CONFIG = "build/sweeps/halrail_sweeps.toml"
LIMITS = "signoff/halrail.limits.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 20
EDGE = 0.15
SWING = 0.4
CASCODE_LIMIT = 20.0
MARGIN_LIMIT = 50.0
MARGIN_DEVICES = {
    "pair_pa": "xmpa", "pair_pb": "xmpb", "pair_na": "xmna", "pair_nb": "xmnb",
    "tail_p": "xmtp1", "tail_n": "xmtn1", "switch_sink": "xmsws1", "switch_gate": "xmswc",
    "switch_diode": "xmswd", "switch_mirror": "xmswm", "source_a": "xmta1", "source_b": "xmtb1",
    "cascode_pa": "xmca", "cascode_pb": "xmcb", "cascode_na": "xmba", "cascode_nb": "xmbb",
    "sink_a": "xmsa", "sink_b": "xmsb", "output": "xmo", "output_sink": "xms1",
}
WHERE = re.compile(r"(?P<corner>\S+?)(?:[ _]sample[ _](?P<sample>\d+))?")


class Sweep(NamedTuple):
    bench: str
    point: dict
    once: dict
    samples: int
    points: Callable[[float], int]


# Sweep benches: figures printed at every point and once a run, with units
SWEEPS = {
    "stage1": Sweep(
        bench="stage1",
        point={"cm_v": "V", "stage1_db": "dB", "stage2_db": "dB", "loop_db": "dB", "n_pair_ua": "uA",
               "p_pair_ua": "uA", "cascode_ua": "uA", "switch_ua": "uA", "gmbs_us": "uS"},
        once={},
        samples=0,
        points=lambda supply: round(supply / 0.05) + 1,
    ),
    "margins": Sweep(
        bench="margins",
        point={"cm_v": "V", "hand_ua": "uA", **{f"{device}_mv": "mV" for device in MARGIN_DEVICES}},
        once={},
        samples=0,
        points=lambda supply: 4,
    ),
    "offset": Sweep(
        bench="offsetsweep",
        point={"cm_v": "V", "offset_mv": "mV"},
        once={"offset_step_mv": "mV"},
        samples=SAMPLES,
        points=lambda supply: round((supply - 2 * EDGE) / 0.025) + 1,
    ),
}


def config_lines():
    lines = ["# Stretch rows for the sweep figures, written by scripts/sweeps.py",
             'include = "signoff/halrail.toml"', 'name = "halrail_sweeps"', ""]
    for sweep in SWEEPS.values():
        for figure, unit in {**sweep.point, **sweep.once}.items():
            lines += ["[[spec]]", f'name = "{sweep.bench}_{figure}"', f'figure = "{sweep.bench}.{figure}"',
                      f'unit = "{unit}"']
            if sweep.samples:
                lines.append(f"samples = {sweep.samples}")
            lines += ["stretch = true", ""]
    return lines


def supplies():
    with open(ROOT / LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def run_sweep(name, jobs):
    # Run every corner in one command and group its values by run
    sweep = SWEEPS[name]
    out = f"build/sweeps/{name}"
    words = ["signoff", "sim", CONFIG, sweep.bench, "--corner", ",".join(CORNERS), "--schematic",
             "-j", str(jobs), "--out", out]
    code, seconds = simulate(words, out)
    if code != 0:
        raise RunFailed(f"signoff sim exited with {code}, see {out}/spec")
    series = {}
    for entry in read_values(out):
        match = WHERE.fullmatch(entry["where"])
        if not match:
            raise RunFailed(f"{out}/spec/values.csv: cannot read the place {entry['where']!r}")
        run = (match["corner"], int(match["sample"]) if match["sample"] else 0)
        series.setdefault(run, {}).setdefault(entry["row"], []).append(entry["value"])

    # Check that every run printed every figure the expected number of times
    # values.csv lists a value that one run prints twice only once, so a sweep that comes back to an
    # earlier value fails here rather than losing a point in silence.
    numbers = range(1, sweep.samples + 1) if sweep.samples else [0]
    expected = [(corner, number) for corner in CORNERS for number in numbers]
    unexpected = sorted(set(series) - set(expected))
    if unexpected:
        raise RunFailed(f"{out}/spec/values.csv holds runs that were not asked for: {unexpected}")
    supply = supplies()
    runs = {}
    for corner, number in expected:
        label = f"{corner} sample {number}" if number else corner
        values = series.get((corner, number), {})
        counts = {figure: sweep.points(supply[corner]) for figure in sweep.point}
        counts.update({figure: 1 for figure in sweep.once})
        for figure, count in counts.items():
            found = len(values.get(f"{sweep.bench}_{figure}", []))
            if found != count:
                raise RunFailed(f"{label}: {out}/spec/values.csv holds {found} values of {sweep.bench}.{figure}, "
                                f"not the {count} that the testbench prints, as when a run prints one value twice")
        columns = [values[f"{sweep.bench}_{figure}"] for figure in sweep.point]
        runs[(corner, number)] = {
            "supply": supply[corner],
            "points": [dict(zip(sweep.point, row)) for row in zip(*columns)],
            "once": {figure: values[f"{sweep.bench}_{figure}"][0] for figure in sweep.once},
        }
    return runs, words, seconds


def point(points, level, where):
    for row in points:
        if abs(row["cm_v"] - level) < 1e-3:
            return row
    raise RunFailed(f"{where}: the sweep has no point at {level:.3f} V")


def stage1_results(runs):
    # Summarize gains, transconductance and cascode current for each corner
    results = []
    for corner in CORNERS:
        run = runs[(corner, 0)]
        supply, rows = run["supply"], run["points"]
        picks = [point(rows, level, corner) for level in (EDGE, supply / 2, supply - EDGE)]
        middle = picks[1]["cascode_ua"]
        inside = [row for row in rows if EDGE - 1e-6 <= row["cm_v"] <= supply - EDGE + 1e-6]
        worst = max(inside, key=lambda row: abs(row["cascode_ua"] / middle - 1))
        result = {
            "corner": corner, "supply": supply, "rows": rows, "picks": picks, "cascode_ua": middle,
            "cascode_pct": 100 * (worst["cascode_ua"] / middle - 1), "cascode_at": worst["cm_v"],
            "switch_na": 1000 * max(row["switch_ua"] for row in rows),
        }
        print(f"stage1 {corner}: {len(rows)} points, stage-1 gain "
              f"{'/'.join(format(pick['stage1_db'], '.2f') for pick in picks)} dB, "
              f"cascode current within {abs(result['cascode_pct']):.1f} %", flush=True)
        results.append(result)
    return results


def offset_results(runs):
    # Collect the step and the mid-supply offset of every sample
    results = []
    for corner in CORNERS:
        samples = [(number, runs[(corner, number)]) for number in range(1, SAMPLES + 1)]
        supply = samples[0][1]["supply"]
        steps = [(number, run["once"]["offset_step_mv"]) for number, run in samples]
        middle = [point(run["points"], supply / 2, f"{corner} sample {number}")["offset_mv"]
                  for number, run in samples]
        worst = max(steps, key=lambda step: step[1])
        result = {"corner": corner, "supply": supply, "mean": statistics.mean(value for _, value in steps),
                  "largest": worst[1], "worst": worst[0], "sigma": statistics.stdev(middle)}
        print(f"offset {corner}: {len(steps)} samples, step mean {result['mean']:.3f} mV, "
              f"largest {result['largest']:.3f} mV", flush=True)
        results.append(result)
    return results


def margins_results(runs):
    # Find the smallest margin of each device over the three input levels of the rows
    results = []
    for corner in CORNERS:
        run = runs[(corner, 0)]
        rows = run["points"]
        inside = [row for row in rows if row["cm_v"] >= EDGE - 1e-6]
        short = {device: min(row[f"{device}_mv"] for row in inside) for device in MARGIN_DEVICES}
        short = {device: value for device, value in short.items() if value < MARGIN_LIMIT}
        print(f"margins {corner}: under {MARGIN_LIMIT:.0f} mV at 0.15 V to VDD - 0.15 V: "
              f"{', '.join(MARGIN_DEVICES[device] for device in short) or 'none'}", flush=True)
        results.append({"corner": corner, "supply": run["supply"], "rows": rows, "short": short})
    return results


def margins_page(results, jobs, words, seconds, made):
    lines = [
        "# halrail saturation margins",
        "",
        "Testbench `bench/margins.sp` closes the follower, sets the input to 0 V, 0.15 V, mid-supply and "
        "VDD - 0.15 V, and prints vds - vdsat of every device in the signal path from the operating point, "
        "with vdsat as the kit's BSIM4 model gives it. Every device must keep "
        f"{MARGIN_LIMIT:.0f} mV or more at the three input levels of the gain rows. The 0 V column shows "
        "the tail switch at work, below the input range.",
        "",
        "The tail switch's common-gate device `xmswc` is the one exception, by design. While the switch "
        "is off, the sinks under it ask a quarter unit more current than the feed above it, so the diode "
        "`xmswd` starves and `xmswc` drops into triode. That is what holds the handed current at zero. "
        "`xmswc` is saturated wherever the switch hands a current that matters, and the handed current "
        "is printed beside it.",
        "",
        "## Running the sweep",
        "",
        f"The sweep runs at the corners {', '.join(CORNERS)}, without mismatch samples, on the schematic "
        f"netlists, because the device operating points need `--schematic`. {origin('margins', jobs, words, seconds, made)}",
        "",
    ]
    for result in results:
        rows = result["rows"]
        levels = " | ".join(f"{row['cm_v']:.2f} V" for row in rows)
        lines += [
            f"## {result['corner']}, VDD = {result['supply']:.2f} V",
            "",
            f"| Device | {levels} |",
            "|---|" + "---|" * len(rows),
        ]
        for device, instance in MARGIN_DEVICES.items():
            cells = " | ".join(f"{row[f'{device}_mv']:.0f}" for row in rows)
            lines.append(f"| `{instance}` (mV) | {cells} |")
        cells = " | ".join(f"{1000 * row['hand_ua']:.0f}" for row in rows)
        lines += [f"| Handed current (nA) | {cells} |", ""]
        if result["short"]:
            listed = ", ".join(f"`{MARGIN_DEVICES[device]}` ({value:.0f} mV)" for device, value in result["short"].items())
            lines += [f"Under {MARGIN_LIMIT:.0f} mV at 0.15 V to VDD - 0.15 V: {listed}.", ""]
        else:
            lines += [f"Every device keeps {MARGIN_LIMIT:.0f} mV or more at 0.15 V to VDD - 0.15 V.", ""]
    return lines


def origin(name, jobs, words, seconds, made):
    return (f"The tables below were made by `make sweep-{name}` (`python3 scripts/sweeps.py {name} -j {jobs}`) "
            f"at {made}. The script writes `{CONFIG}`, which includes `signoff/halrail.toml` and adds a stretch "
            f"row with no limit for every figure of the sweep, and runs `{' '.join(words)}`. The run took "
            f"{seconds:.0f} s on {jobs} cores, and its figures are read from `{words[-1]}/spec/values.csv`. "
            "Change the script rather than this page, because every run rewrites it.")


def stage1_page(results, jobs, words, seconds, made):
    lines = [
        "# halrail first-stage gain over the input range",
        "",
        "Both input pairs of halrail are bulk driven. Their gates are tied to the rails, so both tails "
        "conduct over the whole input range and the signal moves only the wells. The first-stage gain "
        "is set by the summed bulk transconductance (gmbs) of one N device and one P device and by "
        "the resistance of the folded cascode at `o1`. "
        "Testbench `bench/stage1.sp` steps the input common mode from rail to rail in 50 mV, "
        "opens the loop with a 1 V AC source between `out` and `inn`, and reads the gains at 1 Hz "
        "together with the operating point of the pairs, the top cascode `xmca` and the tail switch.",
        "",
        "## Running the sweep",
        "",
        f"The sweep runs at the corners {', '.join(CORNERS)}, without mismatch samples, on the schematic "
        f"netlists. {origin('stage1', jobs, words, seconds, made)}",
        "",
        f"Every point prints as one set of `name = value` lines in `{words[-1]}/spec/stage1/CORNER/run.log`. "
        "The device operating points need `--schematic`, because the instances are renumbered in the "
        "other netlists.",
        "",
        "## Gain and transconductance",
        "",
        "Stage 1 is 20 log |v(o1)/v(inn)| and stage 2 is 20 log |v(out)/v(o1)|. "
        "The spread is the largest minus the smallest of the three values.",
        "",
        "| Corner | Figure | 0.15 V | Mid-supply | VDD - 0.15 V | Spread |",
        "|---|---|---|---|---|---|",
    ]

    # List gains and transconductance at three levels
    figures = [("stage1_db", "Stage-1 gain (dB)", 2), ("stage2_db", "Stage-2 gain (dB)", 2),
               ("loop_db", "Loop gain (dB)", 2), ("gmbs_us", "gmbs, xmna + xmpa (uS)", 1)]
    for result in results:
        for key, label, digits in figures:
            values = [pick[key] for pick in result["picks"]]
            cells = " | ".join(f"{value:.{digits}f}" for value in values)
            lines.append(f"| {result['corner']} | {label} | {cells} | {max(values) - min(values):.{digits}f} |")
    lines.append("")

    # Compare the cascode current with its mid-supply value
    lines += [
        "## Cascode current",
        "",
        f"The current in the top cascode `xmca` must stay within {CASCODE_LIMIT:.0f} % of its mid-supply "
        "value over the input range (0.15 V to VDD - 0.15 V). The table gives the largest deviation "
        "there and where it occurs, and the largest current that the tail switch `xmswm` adds to the "
        "N tail anywhere in the sweep, which is at the lower rail.",
        "",
        "| Corner | VDD (V) | Mid-supply (uA) | Largest deviation (%) | At (V) | Within limit | Switch current (nA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        within = "yes" if abs(result["cascode_pct"]) <= CASCODE_LIMIT else "no"
        lines.append(
            f"| {result['corner']} | {result['supply']:.2f} | {result['cascode_ua']:.2f} "
            f"| {result['cascode_pct']:+.1f} | {result['cascode_at']:.2f} | {within} "
            f"| {result['switch_na']:.2f} |")
    lines.append("")

    # List the whole sweep at the typical corner
    typical = next(result for result in results if result["corner"] == "tt")
    lines += [
        "## Sweep at the typical corner",
        "",
        "Pair currents are the sums of both devices of each pair.",
        "",
        "| CM (V) | Stage 1 (dB) | Stage 2 (dB) | Loop (dB) | N pair (uA) | P pair (uA) "
        "| Cascode (uA) | Switch (nA) | gmbs (uS) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in typical["rows"]:
        lines.append(
            f"| {row['cm_v']:.2f} | {row['stage1_db']:.2f} | {row['stage2_db']:.2f} "
            f"| {row['loop_db']:.2f} | {row['n_pair_ua']:.2f} | {row['p_pair_ua']:.2f} "
            f"| {row['cascode_ua']:.2f} | {1000 * row['switch_ua']:.2f} | {row['gmbs_us']:.1f} |")
    return lines


def offset_page(results, jobs, words, seconds, made):
    lines = [
        "# halrail offset over the input range",
        "",
        "Both bulk-driven input pairs of halrail conduct over the whole input range, and only their "
        "shares of the transconductance change with the input level. The offset of the follower "
        "therefore moves with the input level, and the part of that movement inside the "
        "THD swing shows up as distortion. Testbench `bench/offsetsweep.sp` closes the follower, sweeps "
        "the source from 0.15 V to VDD - 0.15 V in 25 mV and prints the offset (`out` minus `src`) "
        "at every point. The offset step is the largest minus the smallest offset over mid-supply "
        f"+/- {SWING} V, which covers the whole sweep at 1.1 V.",
        "",
        "## Running the sweep",
        "",
        f"The sweep runs at the corners {', '.join(CORNERS)}, with {SAMPLES} mismatch samples each from "
        f"signoff's fixed seeds, on the schematic netlists. {origin('offset', jobs, words, seconds, made)}",
        "",
        f"The logs are in `{words[-1]}/spec/offsetsweep/CORNER_sample_N/run.log`. Note that the offset "
        "includes the drop across the 10 kohm source resistor, 10 uV for every nA of input current.",
        "",
        "## Offset step",
        "",
        "The mid-supply sigma is taken over the samples and shows the scale of the offset itself.",
        "",
        "| Corner | VDD (V) | Swing (V) | Samples | Mean step (mV) | Largest step (mV) | Worst sample "
        "| Mid-supply sigma (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        supply = result["supply"]
        low, high = max(EDGE, supply / 2 - SWING), min(supply - EDGE, supply / 2 + SWING)
        lines.append(
            f"| {result['corner']} | {supply:.2f} | {low:.2f} to {high:.2f} | {SAMPLES} "
            f"| {result['mean']:.3f} | {result['largest']:.3f} | {result['worst']} | {result['sigma']:.2f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="halrail input-range sweeps")
    parser.add_argument("sweep", nargs="?", choices=["all", *SWEEPS], default="all")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff sim")
    options = parser.parse_args()
    names = list(SWEEPS) if options.sweep == "all" else [options.sweep]
    pages = {"stage1": (stage1_results, stage1_page, "doc/sweep_stage1.md"),
             "margins": (margins_results, margins_page, "doc/margins.md"),
             "offset": (offset_results, offset_page, "doc/sweep_offset.md")}

    try:
        made = commit()
        write_config(CONFIG, config_lines())
        for name in names:
            summarize, page, path = pages[name]
            runs, words, seconds = run_sweep(name, options.jobs)
            write_page(path, page(summarize(runs), options.jobs, words, seconds, made))
    except RunFailed as error:
        print(f"sweeps FAILED: {error}", flush=True)
        return 1
    print("sweeps done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
