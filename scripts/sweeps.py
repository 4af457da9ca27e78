#!/usr/bin/env python3
# halrail input-range sweeps
import argparse
import fnmatch
import re
import statistics
import sys
import tomllib

from runs import ROOT, RunFailed, commit, fill_page, made_by, read_values, simulate, table, write_config

sys.path.insert(0, str(ROOT))
from bench import probes  # noqa: E402

CONFIG = "build/sweeps/halrail_sweeps.toml"
CELLS = "signoff/halrail.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
with open(ROOT / "signoff/halrail.limits.toml", "rb") as handle:
    LIMITS = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
SUPPLY = {corner: float(LIMITS[corner]["vdd"]) for corner in CORNERS}
SAMPLES, EDGE, SWING, HOT = 20, 0.15, 0.4, 70.0
CASCODE_LIMIT, MARGIN_LIMIT = 20.0, 50.0
UNITS = {"v": "V", "db": "dB", "ua": "uA", "us": "uS", "mv": "mV", "na": "nA"}
WHERE = re.compile(r"(?P<corner>\S+?)(?: temp=(?P<temp>\S+))?(?:[ _]sample[ _](?P<sample>\d+))?")
MARGINS = ("pair_pa pair_pb pair_na pair_nb tail_p tail_n switch_sink switch_gate switch_diode switch_mirror source_a "
           "source_b cascode_pa cascode_pb cascode_na cascode_nb sink_a sink_b output output_sink").split()

# Sweeps: bench, figures printed at every point, figures printed once, samples, points, schematic, page, finger deck
SWEEPS = {
    "stage1": ("stage1", "cm_v stage1_db stage2_db loop_db n_pair_ua p_pair_ua cascode_ua switch_ua gmbs_us",
               "", 0, lambda supply: round(supply / 0.05) + 1, False, "doc/sweep_stage1.md", "bench/stage1.sp"),
    "margins": ("margins", "cm_v hand_ua " + " ".join(f"{name}_mv" for name in MARGINS), "", 0,
                lambda supply: 4, False, "doc/margins.md", "bench/margins.sp"),
    "offset": ("offsetsweep", "cm_v offset_mv", "offset_step_mv", SAMPLES,
               lambda supply: round((supply - 2 * EDGE) / 0.025) + 1, True, "doc/sweep_offset.md", None),
    "range": ("inputrange", "cm_v forward_p_mv forward_n_mv iin_na", "", 0, lambda supply: round(supply / 0.05) + 1,
              False, "doc/sweep_range.md", None),
}


def config_lines():
    # Add a stretch row for every figure, so that values.csv holds it
    lines = ["# Sweep figures as stretch rows, written by scripts/sweeps.py", f'include = "{CELLS}"',
             'name = "halrail_sweeps"', ""]
    for bench, point, once, samples, *_ in SWEEPS.values():
        for figure in (point + " " + once).split():
            lines += ["[[spec]]", f'name = "{bench}_{figure}"', f'figure = "{bench}.{figure}"',
                      f'unit = "{UNITS[figure.rsplit("_", 1)[1]]}"', *([f"samples = {samples}"] if samples else []),
                      "stretch = true", ""]
    return lines


def run_sweep(name, jobs, temp=None):
    # Run every corner in one command, then group the values by run and check their counts
    bench, point, once, samples, points, schematic, _, _ = SWEEPS[name]
    out = f"build/sweeps/{name}" + (f"_{temp:.0f}c" if temp else "")
    words = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), *(["--schematic"] if schematic else []),
             *(["--at", f"temp={temp:g}"] if temp else []), "-j", str(jobs), "--out", out]
    code, seconds = simulate(words, out)
    if code != 0:
        raise RunFailed(f"signoff sim exited with {code}, see {out}/spec")
    series = {}
    for entry in read_values(out):
        match = WHERE.fullmatch(entry["where"])
        if not match or (float(match["temp"]) if match["temp"] else None) != temp:
            raise RunFailed(f"{out}/spec/values.csv: cannot place {entry['where']!r} in this run")
        series.setdefault((match["corner"], int(match["sample"] or 0)), {}).setdefault(entry["row"], []).append(
            entry["value"])

    # values.csv keeps a value that one run prints twice only once, so a sweep that comes back to an
    # earlier value fails here rather than losing a point in silence.
    expected = [(corner, number) for corner in CORNERS for number in (range(1, samples + 1) or [0])]
    if set(series) != set(expected):
        raise RunFailed(f"{out}/spec/values.csv holds the runs {sorted(series)}, not {expected}")
    runs = {}
    for corner, number in expected:
        values = series[(corner, number)]
        counts = {**{figure: points(SUPPLY[corner]) for figure in point.split()}, **{figure: 1 for figure in once.split()}}
        for figure, count in counts.items():
            if len(values.get(f"{bench}_{figure}", [])) != count:
                raise RunFailed(f"{corner} sample {number}: {len(values.get(f'{bench}_{figure}', []))} values of "
                                f"{bench}.{figure}, not {count}")
        columns = zip(*(values[f"{bench}_{figure}"] for figure in point.split()))
        runs[(corner, number)] = {"points": [dict(zip(point.split(), row)) for row in columns],
                                  **{figure: values[f"{bench}_{figure}"][0] for figure in once.split()}}
    return runs, (words, seconds)


def at(points, level):
    found = [row for row in points if abs(row["cm_v"] - level) < 1e-3]
    if not found:
        raise RunFailed(f"the sweep has no point at {level:.3f} V")
    return found[0]


def inside(points, corner):
    return [row for row in points if EDGE - 1e-6 <= row["cm_v"] <= SUPPLY[corner] - EDGE + 1e-6]


def labels(deck):
    # Name each probe's devices as blocks/ names them
    schematics = {}
    for path in sorted((ROOT / "blocks").glob("*.spice")):
        schematics.update(probes.read_spice(path.read_text())[1])
    top, found = probes.read_spice((ROOT / "bench/buffer.sp").read_text())[0], {}
    for match in filter(None, map(probes.PROBE.match, (ROOT / deck).read_text().splitlines())):
        names = []
        for path in match["paths"].split():
            _, cell, pattern = probes.resolve(path, top, schematics)
            names += [device.name for device in probes.devices(schematics[cell])
                      if fnmatch.fnmatchcase(device.name, pattern)]
        found[match["name"]] = f"`{names[0]}`" + (f" to `{names[-1]}`" if len(names) > 1 else "")
    return found


def stage1_tables(runs, origin):
    gains, currents = [], []
    for corner in CORNERS:
        points = runs[(corner, 0)]["points"]
        picks = [at(points, level) for level in (EDGE, SUPPLY[corner] / 2, SUPPLY[corner] - EDGE)]
        for key, label, digits in (("stage1_db", "Stage-1 gain (dB)", 2), ("stage2_db", "Stage-2 gain (dB)", 2),
                                   ("loop_db", "Loop gain (dB)", 2), ("gmbs_us", "gmbs, xmna + xmpa (uS)", 1)):
            values = [pick[key] for pick in picks]
            gains.append([corner, label, *(f"{value:.{digits}f}" for value in values + [max(values) - min(values)])])
        middle = picks[1]["cascode_ua"]
        worst = max(inside(points, corner), key=lambda row: abs(row["cascode_ua"] / middle - 1))
        deviation = 100 * (worst["cascode_ua"] / middle - 1)
        handed = max(inside(points, corner), key=lambda row: row["switch_ua"])
        currents.append([corner, f"{SUPPLY[corner]:.2f}", f"{middle:.2f}", f"{deviation:+.1f}", f"{worst['cm_v']:.2f}",
                         "yes" if abs(deviation) <= CASCODE_LIMIT else "no", f"{1000 * points[0]['switch_ua']:.1f}",
                         f"{1000 * handed['switch_ua']:.2f}", f"{handed['cm_v']:.2f}"])
        print(f"stage1 {corner}: switch {1000 * handed['switch_ua']:.2f} nA inside the range", flush=True)
    sweep = [[f"{row['cm_v']:.2f}", *(f"{row[key]:.2f}" for key in "stage1_db stage2_db loop_db n_pair_ua p_pair_ua "
                                      "cascode_ua".split()), f"{1000 * row['switch_ua']:.2f}", f"{row['gmbs_us']:.1f}"]
             for row in runs[("tt", 0)]["points"]]
    return {"stage1-gain": table(["Corner", "Figure", "0.15 V", "Mid-supply", "VDD - 0.15 V", "Spread"], gains, origin),
            "stage1-currents": table(["Corner", "VDD (V)", "Cascode at mid-supply (uA)", "Largest deviation (%)",
                                      "At (V)", "Within limit", "Switch at 0 V (nA)", "Largest switch in range (nA)",
                                      "At (V)"], currents, origin),
            "stage1-tt": table(["CM (V)", "Stage 1 (dB)", "Stage 2 (dB)", "Loop (dB)", "N pair (uA)", "P pair (uA)",
                                "Cascode (uA)", "Switch (nA)", "gmbs (uS)"], sweep, origin)}


def margins_tables(runs, origin):
    names, blocks, summary = labels(SWEEPS["margins"][7]), {}, []
    for corner in CORNERS:
        points = runs[(corner, 0)]["points"]
        rows = [[f"{names[f'{device}_mv']} (mV)", *(f"{row[f'{device}_mv']:.0f}" for row in points)]
                for device in MARGINS] + [["Handed current (nA)", *(f"{1000 * row['hand_ua']:.1f}" for row in points)]]
        blocks[f"margins-{corner}"] = table(["Device", *(f"{row['cm_v']:.2f} V" for row in points)], rows, origin)

        # Take the smallest margin of each device at the levels of the gain rows
        smallest = {device: min((row[f"{device}_mv"], row["cm_v"]) for row in inside(points, corner))
                    for device in MARGINS}
        least = min(MARGINS, key=smallest.get)
        short = [f"{names[f'{device}_mv']} ({smallest[device][0]:.2f})" for device in MARGINS
                 if smallest[device][0] < MARGIN_LIMIT]
        handed = max(row["hand_ua"] for row in inside(points, corner))
        summary.append([corner, f"{SUPPLY[corner]:.2f}", f"{smallest[least][0]:.2f}", names[f"{least}_mv"],
                        f"{smallest[least][1]:.2f}", ", ".join(short) or "none", f"{1000 * handed:.1f}"])
        print(f"margins {corner}: smallest {smallest[least][0]:.0f} mV ({least}), handed {1000 * handed:.1f} nA",
              flush=True)
    blocks["margins-summary"] = table(["Corner", "VDD (V)", "Smallest margin (mV)", "Device", "At (V)",
                                       f"Under {MARGIN_LIMIT:.0f} mV (mV)", "Largest handed current (nA)"],
                                      summary, origin)
    return blocks


def offset_tables(runs, origin):
    rows = []
    for corner in CORNERS:
        steps = [runs[(corner, number)]["offset_step_mv"] for number in range(1, SAMPLES + 1)]
        middle = [at(runs[(corner, number)]["points"], SUPPLY[corner] / 2)["offset_mv"] for number in range(1, SAMPLES + 1)]
        low, high = max(EDGE, SUPPLY[corner] / 2 - SWING), min(SUPPLY[corner] - EDGE, SUPPLY[corner] / 2 + SWING)
        rows.append([corner, f"{SUPPLY[corner]:.2f}", f"{low:.2f} to {high:.2f}", SAMPLES, f"{statistics.mean(steps):.3f}",
                     f"{max(steps):.3f}", steps.index(max(steps)) + 1, f"{statistics.stdev(middle):.2f}"])
        print(f"offset {corner}: largest step {max(steps):.3f} mV", flush=True)
    return {"offset-step": table(["Corner", "VDD (V)", "Swing (V)", "Samples", "Mean step (mV)", "Largest step (mV)",
                                  "Worst sample", "Mid-supply sigma (mV)"], rows, origin)}


def range_tables(own, hot, origin):
    blocks, forward, currents = {}, [], []
    for corner in CORNERS:
        pair = (own[(corner, 0)]["points"], hot[(corner, 0)]["points"])
        if any(abs(row["cm_v"] - 0.05 * index) > 1e-6 for points in pair for index, row in enumerate(points)):
            raise RunFailed(f"range {corner}: the points are not 50 mV apart from 0 V")
        rows = [[f"{mine['cm_v']:.2f}", f"{mine['forward_p_mv']:.1f}", f"{mine['forward_n_mv']:.1f}",
                 *(f"{value:.3f}".replace("-0.000", "0.000") for value in (mine["iin_na"], warm["iin_na"]))]
                for mine, warm in zip(*pair)]
        blocks[f"range-{corner}"] = table(["CM (V)", "P forward bias (mV)", "N forward bias (mV)",
                                           f"Input current at {LIMITS[corner]['temp']} C (nA)",
                                           f"Input current at {HOT:g} C (nA)"], rows, origin)
        for temperature, points in zip((LIMITS[corner]["temp"], HOT), pair):
            for span, within in (("0 V to VDD", points), ("0.15 V to VDD - 0.15 V", inside(points, corner))):
                value, side, level = max((row[f"forward_{side}_mv"], side.upper(), row["cm_v"])
                                         for row in within for side in "pn")
                forward.append([corner, f"{temperature:g}", span, f"{value:.0f}", side, f"{level:.2f}"])
        for span, within in (("0 V to VDD", pair[1]), ("0.15 V to VDD - 0.15 V", inside(pair[1], corner))):
            largest = max(within, key=lambda row: abs(row["iin_na"]))
            currents.append([corner, span, f"{abs(largest['iin_na']):.2f}", f"{largest['cm_v']:.2f}"])
        print(f"range {corner}: input current at {HOT:g} C {currents[-1][2]} nA in the range", flush=True)
    blocks["range-forward"] = table(["Corner", "Temperature (C)", "Inputs", "Largest forward bias (mV)", "Pair",
                                     "At (V)"], forward, origin)
    blocks["range-current"] = table(["Corner", "Inputs", f"Largest input current at {HOT:g} C (nA)", "At (V)"],
                                    currents, origin)
    return blocks


def main():
    parser = argparse.ArgumentParser(description="halrail input-range sweeps")
    parser.add_argument("sweep", nargs="?", choices=["all", *SWEEPS], default="all")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff sim")
    options = parser.parse_args()
    try:
        made = commit()
        write_config(CONFIG, config_lines())
        with open(ROOT / CELLS, "rb") as handle:
            layouts = [cell["layout"] for cell in tomllib.load(handle).get("cell", [])]
        for name in list(SWEEPS) if options.sweep == "all" else [options.sweep]:
            # Check that the drawn core exists before a sweep simulates its extraction
            missing = [layout for layout in layouts if not (ROOT / layout).is_file()]
            if not SWEEPS[name][5] and (missing or not layouts):
                raise RunFailed(f"no drawn core to extract ({', '.join(missing)}), run make layout first")
            runs, run = run_sweep(name, options.jobs)
            if name == "range":
                hot, hot_run = run_sweep(name, options.jobs, HOT)
                blocks = range_tables(runs, hot, made_by([run, hot_run], made, options.jobs))
            else:
                tables = {"stage1": stage1_tables, "margins": margins_tables, "offset": offset_tables}[name]
                blocks = tables(runs, made_by([run], made, options.jobs))
            fill_page(SWEEPS[name][6], blocks)
    except (RunFailed, probes.ProbeError, OSError) as error:
        print(f"sweeps FAILED: {error}", flush=True)
        return 1
    print("sweeps done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
