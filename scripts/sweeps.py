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
CELLS = "signoff/halrail.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 20
EDGE = 0.15
SWING = 0.4
CASCODE_LIMIT = 20.0
MARGIN_LIMIT = 50.0
FORWARD_LIMIT = 400.0
HOT = 70.0
STEP = 0.05
MARGIN_DEVICES = {
    "pair_pa": "xmpa", "pair_pb": "xmpb", "pair_na": "xmna", "pair_nb": "xmnb",
    "tail_p": "xmtp1", "tail_n": "xmtn1", "switch_sink": "xmsws1", "switch_gate": "xmswc",
    "switch_diode": "xmswd", "switch_mirror": "xmswm", "source_a": "xmta1", "source_b": "xmtb1",
    "cascode_pa": "xmca", "cascode_pb": "xmcb", "cascode_na": "xmba", "cascode_nb": "xmbb",
    "sink_a": "xmsa", "sink_b": "xmsb", "output": "xmo", "output_sink": "xms1",
}
WHERE = re.compile(r"(?P<corner>\S+?)(?: (?P<name>\w+)=(?P<value>\S+))?(?:[ _]sample[ _](?P<sample>\d+))?")


class Sweep(NamedTuple):
    bench: str
    point: dict
    once: dict
    samples: int
    points: Callable[[float], int]
    schematic: bool


# Sweep benches: figures printed at every point and once a run, with units
SWEEPS = {
    "stage1": Sweep(
        bench="stage1",
        point={"cm_v": "V", "stage1_db": "dB", "stage2_db": "dB", "loop_db": "dB", "n_pair_ua": "uA",
               "p_pair_ua": "uA", "cascode_ua": "uA", "switch_ua": "uA", "gmbs_us": "uS"},
        once={},
        samples=0,
        points=lambda supply: round(supply / 0.05) + 1,
        schematic=True,
    ),
    "margins": Sweep(
        bench="margins",
        point={"cm_v": "V", "hand_ua": "uA", **{f"{device}_mv": "mV" for device in MARGIN_DEVICES}},
        once={},
        samples=0,
        points=lambda supply: 4,
        schematic=True,
    ),
    "offset": Sweep(
        bench="offsetsweep",
        point={"cm_v": "V", "offset_mv": "mV"},
        once={"offset_step_mv": "mV"},
        samples=SAMPLES,
        points=lambda supply: round((supply - 2 * EDGE) / 0.025) + 1,
        schematic=True,
    ),
    "range": Sweep(
        bench="inputrange",
        point={"cm_v": "V", "forward_p_mv": "mV", "forward_n_mv": "mV", "iin_na": "nA"},
        once={},
        samples=0,
        points=lambda supply: round(supply / STEP) + 1,
        schematic=False,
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


def corner_values(key):
    with open(ROOT / LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: float(corner[key]) for corner in corners}


def supplies():
    return corner_values("vdd")


def run_sweep(name, jobs, temp=None):
    # Run every corner in one command and group its values by run
    sweep = SWEEPS[name]
    out = f"build/sweeps/{name}" if temp is None else f"build/sweeps/{name}_{temp:.0f}c"
    words = ["signoff", "sim", CONFIG, sweep.bench, "--corner", ",".join(CORNERS)]
    if sweep.schematic:
        words.append("--schematic")
    if temp is not None:
        words += ["--at", f"temp={temp:g}"]
    words += ["-j", str(jobs), "--out", out]
    code, seconds = simulate(words, out)
    if code != 0:
        raise RunFailed(f"signoff sim exited with {code}, see {out}/spec")
    series = {}
    for entry in read_values(out):
        match = WHERE.fullmatch(entry["where"])
        if not match:
            raise RunFailed(f"{out}/spec/values.csv: cannot read the place {entry['where']!r}")
        try:
            found = None if match["name"] is None else (match["name"], float(match["value"]))
        except ValueError:
            found = (match["name"], match["value"])
        if found != (None if temp is None else ("temp", temp)):
            raise RunFailed(f"{out}/spec/values.csv: {entry['where']!r} is not at the temperature asked for")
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


def run_range(jobs):
    # Check that the drawn core exists, because the range sweep simulates its extraction
    with open(ROOT / CELLS, "rb") as handle:
        layouts = [cell["layout"] for cell in tomllib.load(handle).get("cell", [])]
    missing = [layout for layout in layouts if not (ROOT / layout).is_file()]
    if not layouts or missing:
        raise RunFailed(f"no drawn core to extract ({', '.join(missing) or 'no layout in ' + CELLS}), "
                        "run make layout first")

    # Run once at each corner's own temperature and once at 70 C
    own, own_words, own_seconds = run_sweep("range", jobs)
    hot, hot_words, hot_seconds = run_sweep("range", jobs, temp=HOT)
    temperatures = corner_values("temp")
    runs = {}
    for corner in CORNERS:
        supply = own[(corner, 0)]["supply"]
        pair = (own[(corner, 0)]["points"], hot[(corner, 0)]["points"])
        for rows in pair:
            for index, row in enumerate(rows):
                if abs(row["cm_v"] - index * STEP) > 1e-6:
                    raise RunFailed(f"range {corner}: point {index} is at {row['cm_v']:.6f} V, "
                                    f"not at {index * STEP:.2f} V")
        runs[corner] = {"supply": supply, "temp": temperatures[corner], "own": pair[0], "hot": pair[1]}

    # Check that the logs lie where the page will point
    for corner in CORNERS:
        for folder in (f"{own_words[-1]}/spec/inputrange/{corner}",
                       f"{hot_words[-1]}/spec/inputrange/{corner}_temp_{HOT:.1f}"):
            if not (ROOT / folder / "run.log").is_file():
                raise RunFailed(f"{folder}/run.log is missing")
    return runs, [own_words, hot_words], [own_seconds, hot_seconds]


def spans(levels):
    # Join neighbouring sweep points into ranges of input level
    groups = []
    for level in levels:
        if groups and level - groups[-1][1] < 1.5 * STEP:
            groups[-1][1] = level
        else:
            groups.append([level, level])
    return [f"at {low:.2f} V" if high - low < 1e-6 else f"from {low:.2f} V to {high:.2f} V"
            for low, high in groups]


def phrase(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def forward_line(rows, temperature):
    # Say where both pairs stay under the bound and how far the rest goes over
    def bias(row):
        return max((row["forward_p_mv"], "P"), (row["forward_n_mv"], "N"))

    under = [row["cm_v"] for row in rows if bias(row)[0] < FORWARD_LIMIT]
    over = [row["cm_v"] for row in rows if bias(row)[0] >= FORWARD_LIMIT]
    value, pair = max(bias(row) for row in rows)
    peak = max(rows, key=lambda row: bias(row)[0])["cm_v"]
    start = f"At {temperature:g} C the forward bias of both pairs"
    if not over:
        return (f"{start} stays under {FORWARD_LIMIT:.0f} mV from 0 V to VDD, with at most {value:.0f} mV "
                f"({pair} pair at {peak:.2f} V).")
    if not under:
        return (f"At {temperature:g} C the larger forward bias of the two pairs is {FORWARD_LIMIT:.0f} mV or more "
                f"from 0 V to VDD, up to {value:.0f} mV ({pair} pair at {peak:.2f} V).")
    return (f"{start} stays under {FORWARD_LIMIT:.0f} mV {phrase(spans(under))}. It reaches {FORWARD_LIMIT:.0f} mV "
            f"or more {phrase(spans(over))}, up to {value:.0f} mV ({pair} pair at {peak:.2f} V).")


def current(value):
    # Print currents under 0.5 pA as zero rather than as -0.000
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def range_results(runs):
    # Find the forward bias against its bound and the largest input current at 70 C
    results = []
    for corner in CORNERS:
        run = runs[corner]
        supply, hot = run["supply"], run["hot"]
        inside = [row for row in hot if EDGE - 1e-6 <= row["cm_v"] <= supply - EDGE + 1e-6]
        if not inside:
            raise RunFailed(f"range {corner}: no point from {EDGE} V to VDD - {EDGE} V")
        lines = [forward_line(run["own"], run["temp"])]
        if run["temp"] != HOT:
            lines.append(forward_line(hot, HOT))
        result = {
            "corner": corner, "supply": supply, "temp": run["temp"], "own": run["own"], "hot": hot,
            "forward": " ".join(lines),
            "whole": max(hot, key=lambda row: abs(row["iin_na"])),
            "inside": max(inside, key=lambda row: abs(row["iin_na"])),
        }
        print(f"range {corner}: {len(hot)} points, largest forward bias "
              f"{max(max(row['forward_p_mv'], row['forward_n_mv']) for row in run['own']):.0f} mV at "
              f"{run['temp']:g} C, largest input current at {HOT:g} C {abs(result['whole']['iin_na']):.2f} nA, "
              f"{abs(result['inside']['iin_na']):.2f} nA at {EDGE} V to VDD - {EDGE} V", flush=True)
        results.append(result)
    return results


def range_page(results, jobs, words, seconds, made):
    own_words, hot_words = words
    own_seconds, hot_seconds = seconds
    own_out, hot_out = own_words[-1], hot_words[-1]
    lines = [
        "# halrail input range from rail to rail",
        "",
        "The wells of both bulk-driven input pairs of halrail follow the input, so the bulk junction of "
        "each pair is forward biased by its source-to-well voltage. For the P pair this is "
        "v(tp) - v(inp) across the n-well of `xmpa` (and v(tp) - v(inn) for `xmpb`), and for the N pair "
        "v(inp) - v(tn) across the isolated p-well of `xmna` (and v(inn) - v(tn) for `xmnb`). The "
        f"specification bounds the forward bias at {FORWARD_LIMIT:.0f} mV over the input range, 0.15 V to "
        "VDD - 0.15 V. A forward-biased well junction conducts, and its current is drawn from the "
        "signal source. A negative forward bias in the tables is a reverse bias.",
        "",
        "Testbench `bench/inputrange.sp` closes the follower and sweeps the source from 0 V to VDD in "
        "50 mV with a DC sweep. At every point it prints the larger forward bias of the two devices of "
        "each pair and the input current into `inp`, taken as (v(src) - v(inp)) / 10 kohm across the "
        "fixture's source resistor. A positive current flows into the buffer. The deck runs no transient "
        "ahead of the sweep, because a DC sweep after a transient in the same run gives the kit's well "
        "diodes a false reverse current of 0.1 uA to 1 uA.",
        "",
        "## Running the sweep",
        "",
        f"The sweep runs at the corners {', '.join(CORNERS)}, without mismatch samples, on the extracted "
        "core. The input pair and the folded cascode are extracted by signoff from the layouts that "
        "`make layout` draws in `build/layout`, and the bias, output and load blocks are simulated from "
        "their schematics. The tables below were made by `make sweep-range` "
        f"(`python3 scripts/sweeps.py range -j {jobs}`) at {made}. The script writes `{CONFIG}`, which "
        "includes `signoff/halrail.toml` and adds a stretch row with no limit for every figure of the "
        "sweeps, and runs the testbench twice:",
        "",
        f"- at each corner's own temperature, `{' '.join(own_words)}`, in {own_seconds:.0f} s",
        f"- at {HOT:g} C, `{' '.join(hot_words)}`, in {hot_seconds:.0f} s",
        "",
        f"Both runs used {jobs} cores. The figures are read from `{own_out}/spec/values.csv` and "
        f"`{hot_out}/spec/values.csv`, and every point prints as one set of `name = value` lines in "
        f"`{own_out}/spec/inputrange/CORNER/run.log` and "
        f"`{hot_out}/spec/inputrange/CORNER_temp_{HOT:.1f}/run.log`. Change the script rather than this "
        "page, because every run rewrites it.",
        "",
        "The forward bias in the tables is taken at the corner's own temperature, and the text under each "
        f"table gives it at {HOT:g} C as well. The ff_hot corner is itself at {HOT:g} C, so its two current "
        "columns come from two runs at the same temperature.",
        "",
    ]
    for result in results:
        lines += [
            f"## {result['corner']}, VDD = {result['supply']:.2f} V, {result['temp']:g} C",
            "",
            f"| CM (V) | P forward bias (mV) | N forward bias (mV) | Input current at {result['temp']:g} C (nA) "
            f"| Input current at {HOT:g} C (nA) |",
            "|---|---|---|---|---|",
        ]
        for own, hot in zip(result["own"], result["hot"]):
            lines.append(f"| {own['cm_v']:.2f} | {own['forward_p_mv']:.1f} | {own['forward_n_mv']:.1f} "
                         f"| {current(own['iin_na'])} | {current(hot['iin_na'])} |")
        whole, inside = result["whole"], result["inside"]
        lines += [
            "",
            result["forward"],
            "",
            f"At {HOT:g} C the largest input current is {abs(whole['iin_na']):.2f} nA over 0 V to VDD "
            f"(at {whole['cm_v']:.2f} V) and {abs(inside['iin_na']):.2f} nA over 0.15 V to VDD - 0.15 V "
            f"(at {inside['cm_v']:.2f} V).",
            "",
        ]
    return lines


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
             "offset": (offset_results, offset_page, "doc/sweep_offset.md"),
             "range": (range_results, range_page, "doc/sweep_range.md")}

    try:
        made = commit()
        write_config(CONFIG, config_lines())
        for name in names:
            summarize, page, path = pages[name]
            runs, words, seconds = run_range(options.jobs) if name == "range" else run_sweep(name, options.jobs)
            write_page(path, page(summarize(runs), options.jobs, words, seconds, made))
    except RunFailed as error:
        print(f"sweeps FAILED: {error}", flush=True)
        return 1
    print("sweeps done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
