#!/usr/bin/env python3
# halrail input-range sweeps
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/halrail.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 20
CORES = 4
EDGE = 0.15
SWING = 0.4
CASCODE_LIMIT = 20.0
LINE = re.compile(r"(\w+) = (\S+)")
SUPPLY = re.compile(r"\.param vdd=(\S+)")
STAGE1_FIELDS = ["cm_v", "stage1_db", "stage2_db", "loop_db", "n_pair_ua", "p_pair_ua",
                 "cascode_ua", "switch_ua", "gmbs_us"]


class RunFailed(Exception):
    pass


def command(bench, corner, samples):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic"]
    if samples:
        words += ["--samples", str(samples), "-j", str(CORES)]
    return words


def simulate(sweep, bench, corner, samples=0):
    # Run one corner and return its exit code, output and run folders
    words = command(bench, corner, samples)
    print(f"{sweep} {corner}: {' '.join(words)}", flush=True)
    started = time.time()
    try:
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
        code, text = result.returncode, (result.stdout + result.stderr).strip()
    except OSError as error:
        code, text = -1, f"error: signoff did not start, {error.strerror}"
    seconds = time.time() - started
    print(f"{sweep} {corner}: finished in {seconds:.0f} s with exit code {code}", flush=True)
    folder = ROOT / "build" / "signoff" / f"halrail.sim.{bench}" / "spec" / bench
    if samples:
        runs = [folder / f"{corner}_sample_{number}" for number in range(1, samples + 1)]
    else:
        runs = [folder / corner]
    return code, text, runs, started, seconds


def first_problem(text):
    # Pick the line of signoff's output that names the failure
    lines = text.splitlines()
    for line in lines:
        if "error" in line.lower():
            return line.strip()
    return lines[0].strip() if lines else "no output"


def read_run(run, started):
    # Read the supply and every printed figure of one run
    log = run / "run.log"
    deck = run / "run.sp"
    if not log.is_file() or not deck.is_file():
        raise RunFailed(f"{run.relative_to(ROOT)} holds no run.log or run.sp")

    # Reject a log left over from an earlier run, which a failed start would not have removed
    if log.stat().st_mtime < started:
        raise RunFailed(f"{log.relative_to(ROOT)} is older than this run")
    supply = SUPPLY.search(deck.read_text())
    if not supply:
        raise RunFailed(f"{deck.relative_to(ROOT)} sets no vdd")
    pairs = []
    for line in log.read_text(errors="replace").splitlines():
        text = line.strip()
        if text.lower().startswith("error"):
            raise RunFailed(f"{log.relative_to(ROOT)}: {text}")
        match = LINE.fullmatch(text)
        if match:
            try:
                pairs.append((match[1], float(match[2])))
            except ValueError:
                raise RunFailed(f"{log.relative_to(ROOT)}: not a number: {text}") from None
    return float(supply[1]), pairs


def rows_of(pairs, fields):
    # Group the figures into rows, one per cm_v line
    rows = []
    for name, value in pairs:
        if name == fields[0]:
            rows.append({})
        if name in fields and rows:
            rows[-1][name] = value
    if not rows:
        raise RunFailed("the log holds no table")
    for row in rows:
        missing = [name for name in fields if name not in row]
        if missing:
            raise RunFailed(f"the point at {row[fields[0]]} V lacks {', '.join(missing)}")
    return rows


def point(rows, level):
    # Find the sweep point at one input level
    for row in rows:
        if abs(row["cm_v"] - level) < 1e-3:
            return row
    raise RunFailed(f"the sweep has no point at {level:.3f} V")


def stage1_corner(corner):
    code, text, runs, started, seconds = simulate("stage1", "stage1", corner)
    result = {"corner": corner, "seconds": seconds}
    try:
        if code != 0:
            raise RunFailed(first_problem(text))
        supply, pairs = read_run(runs[0], started)
        rows = rows_of(pairs, STAGE1_FIELDS)
        levels = [EDGE, supply / 2, supply - EDGE]
        picks = [point(rows, level) for level in levels]
    except RunFailed as error:
        print(f"stage1 {corner}: FAILED, {error}", flush=True)
        result["failure"] = str(error)
        return result

    # Summarize gains, transconductance and cascode current
    middle = picks[1]["cascode_ua"]
    inside = [row for row in rows if EDGE - 1e-6 <= row["cm_v"] <= supply - EDGE + 1e-6]
    deviation = np.array([row["cascode_ua"] for row in inside]) / middle - 1
    worst = int(np.argmax(np.abs(deviation)))
    result.update(
        supply=supply,
        rows=rows,
        picks=picks,
        cascode_ua=middle,
        cascode_pct=100 * deviation[worst],
        cascode_at=inside[worst]["cm_v"],
        switch_na=1000 * max(row["switch_ua"] for row in rows),
    )
    print(f"stage1 {corner}: {len(rows)} points, stage-1 gain "
          f"{picks[0]['stage1_db']:.2f}/{picks[1]['stage1_db']:.2f}/{picks[2]['stage1_db']:.2f} dB, "
          f"cascode current within {abs(result['cascode_pct']):.1f} %", flush=True)
    return result


def offset_corner(corner):
    code, text, runs, started, seconds = simulate("offset", "offsetsweep", corner, SAMPLES)
    result = {"corner": corner, "seconds": seconds, "runs": len(runs), "failed": [], "steps": [], "middle": []}
    if code != 0:
        result["failure"] = first_problem(text)

    # Read every sample, keeping the failed ones by number
    for number, run in enumerate(runs, 1):
        try:
            supply, pairs = read_run(run, started)
            rows = rows_of(pairs, ["cm_v", "offset_mv"])
            steps = [value for name, value in pairs if name == "offset_step_mv"]
            if len(steps) != 1:
                raise RunFailed("no offset_step_mv line")
            result["supply"] = supply
            result["steps"].append((number, steps[0]))
            result["middle"].append(point(rows, supply / 2)["offset_mv"])
        except RunFailed as error:
            print(f"offset {corner}: sample {number} FAILED, {error}", flush=True)
            result["failed"].append(number)
            result.setdefault("first_error", str(error))
    if code != 0 and not result["failed"]:
        print(f"offset {corner}: FAILED, {result['failure']}", flush=True)
        result["failed"] = list(range(1, len(runs) + 1))
        result["steps"] = []
        result["middle"] = []

    if result["steps"]:
        values = np.array([value for _, value in result["steps"]])
        print(f"offset {corner}: {len(values)} samples, step mean {values.mean():.3f} mV, "
              f"largest {values.max():.3f} mV", flush=True)
    return result


def swing_text(supply):
    low = max(EDGE, supply / 2 - SWING)
    high = min(supply - EDGE, supply / 2 + SWING)
    return f"{low:.2f} to {high:.2f}"


def stage1_page(results):
    lines = [
        "This page is generated by `scripts/sweeps.py` (`python3 scripts/sweeps.py stage1`), which runs "
        f"`signoff sim {CONFIG} stage1 --corner CORNER --schematic` at the corners "
        f"{', '.join(CORNERS)}, without mismatch samples, on the schematic netlists.",
        "",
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
        "Run `python3 scripts/sweeps.py stage1` from the project root. Each corner takes a few seconds, "
        "and every point prints as one set of `name = value` lines in "
        "`build/signoff/halrail.sim.stage1/spec/stage1/CORNER/run.log`. The folder is emptied by each "
        "run, so it holds the last corner only. The device operating points need `--schematic`, "
        "because the instances are renumbered in the other netlists.",
        "",
    ]
    failed = [result for result in results if "failure" in result]
    done = [result for result in results if "failure" not in result]

    # List gains and transconductance at three levels
    lines += [
        "## Gain and transconductance",
        "",
        "Stage 1 is 20 log |v(o1)/v(inn)| and stage 2 is 20 log |v(out)/v(o1)|. "
        "The spread is the largest minus the smallest of the three values.",
        "",
        "| Corner | Figure | 0.15 V | Mid-supply | VDD - 0.15 V | Spread |",
        "|---|---|---|---|---|---|",
    ]
    figures = [("stage1_db", "Stage-1 gain (dB)", 2), ("stage2_db", "Stage-2 gain (dB)", 2),
               ("loop_db", "Loop gain (dB)", 2), ("gmbs_us", "gmbs, xmna + xmpa (uS)", 1)]
    for result in results:
        if "failure" in result:
            lines.append(f"| {result['corner']} | failed | | | | |")
            continue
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
        if "failure" in result:
            lines.append(f"| {result['corner']} | failed | | | | | |")
            continue
        within = "yes" if abs(result["cascode_pct"]) <= CASCODE_LIMIT else "no"
        lines.append(
            f"| {result['corner']} | {result['supply']:.2f} | {result['cascode_ua']:.2f} "
            f"| {result['cascode_pct']:+.1f} | {result['cascode_at']:.2f} | {within} "
            f"| {result['switch_na']:.2f} |")
    lines.append("")

    # List the whole sweep at the typical corner
    typical = next((result for result in done if result["corner"] == "tt"), None)
    if typical:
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
        lines.append("")

    lines += failure_section(failed, "stage1")
    return lines


def offset_page(results):
    lines = [
        "This page is generated by `scripts/sweeps.py` (`python3 scripts/sweeps.py offset`), which runs "
        f"`signoff sim {CONFIG} offsetsweep --corner CORNER --schematic --samples {SAMPLES} -j {CORES}` "
        f"at the corners {', '.join(CORNERS)}, with {SAMPLES} fixed-seed mismatch samples each, "
        "on the schematic netlists.",
        "",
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
        "Run `python3 scripts/sweeps.py offset` from the project root. Each corner runs its "
        f"{SAMPLES} samples on {CORES} cores and takes under a minute. The logs are in "
        "`build/signoff/halrail.sim.offsetsweep/spec/offsetsweep/CORNER_sample_N/run.log`, "
        "for the last corner only. Note that the offset includes the drop across the 10 kohm source "
        "resistor, 10 uV for every nA of input current.",
        "",
        "## Offset step",
        "",
        "The mid-supply sigma is taken over the samples and shows the scale of the offset itself.",
        "",
        "| Corner | VDD (V) | Swing (V) | Samples | Mean step (mV) | Largest step (mV) | Worst sample "
        "| Mid-supply sigma (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failed = []
    for result in results:
        if not result["steps"]:
            lines.append(f"| {result['corner']} | failed | | | | | | |")
            failed.append(result)
            continue
        if result["failed"]:
            failed.append(result)
        numbers = [number for number, _ in result["steps"]]
        steps = np.array([value for _, value in result["steps"]])
        middle = np.array(result["middle"])
        count = f"{len(steps)}" if not result["failed"] else f"{len(steps)} ({len(result['failed'])} failed)"
        lines.append(
            f"| {result['corner']} | {result['supply']:.2f} | {swing_text(result['supply'])} | {count} "
            f"| {steps.mean():.3f} | {steps.max():.3f} | {numbers[int(np.argmax(steps))]} "
            f"| {middle.std(ddof=1) if len(middle) > 1 else float('nan'):.2f} |")
    lines.append("")

    lines += failure_section(failed, "offset")
    return lines


def failure_section(failed, sweep):
    if not failed:
        return []
    lines = ["## Failed runs", "",
             "These runs failed, so their figures are missing or incomplete. Rerun "
             f"`python3 scripts/sweeps.py {sweep}` after the cause is fixed.", "",
             "| Corner | Samples | Failure |", "|---|---|---|"]
    for result in failed:
        numbers = result.get("failed", [])
        if not numbers:
            samples = "none taken"
        elif len(numbers) == result.get("runs", 0):
            samples = "all"
        else:
            samples = ", ".join(str(number) for number in numbers)
        text = result.get("failure") or result.get("first_error", "")
        lines.append(f"| {result['corner']} | {samples} | {text.replace('|', '/')} |")
    lines.append("")
    return lines


def write(path, lines):
    target = ROOT / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="halrail input-range sweeps")
    parser.add_argument("sweep", nargs="?", choices=["all", "stage1", "offset"], default="all")
    options = parser.parse_args()
    failures = 0

    # Run the stage-1 sweep
    if options.sweep in ("all", "stage1"):
        start = time.monotonic()
        results = [stage1_corner(corner) for corner in CORNERS]
        write("doc/sweep_stage1.md", stage1_page(results))
        failures += sum("failure" in result for result in results)
        print(f"stage1: {time.monotonic() - start:.0f} s in all", flush=True)

    # Run the offset sweep with mismatch
    if options.sweep in ("all", "offset"):
        start = time.monotonic()
        results = [offset_corner(corner) for corner in CORNERS]
        write("doc/sweep_offset.md", offset_page(results))
        failures += sum(bool(result["failed"]) or "failure" in result for result in results)
        print(f"offset: {time.monotonic() - start:.0f} s in all", flush=True)

    if failures:
        print(f"{failures} corner runs failed", flush=True)
        return 1
    print("all sweeps passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
