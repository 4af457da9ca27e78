#!/usr/bin/env python3
# halrail short testbenches at the crossing corners
import argparse
import math
import re
import sys
import time
import tomllib

from runs import ROOT, RunFailed, commit, read_table, simulate, write_config, write_page

CONFIG = "build/crossings/halrail_crossings.toml"
ROWS = ["signoff/halrail.limits.toml", "signoff/halrail.toml"]
BENCHES = ["thd", "openloop", "settle", "startup", "follow"]
STATUS = re.compile(r"(?P<verdict>met|missed|measured) on the [\w-]+(?P<stretch> \(stretch\))?")

# Corners by group: name, process, supply, temperature, resistors and capacitors
GROUPS = {
    "Process, supply and temperature apart": [
        ("ss_1v1_0c", "ss", 1.1, 0, "high"),
        ("ss_1v1_70c", "ss", 1.1, 70, "high"),
        ("ss_1v3_0c", "ss", 1.3, 0, "high"),
        ("ss_1v3_70c", "ss", 1.3, 70, "high"),
        ("ff_1v1_0c", "ff", 1.1, 0, "low"),
        ("ff_1v1_70c", "ff", 1.1, 70, "low"),
        ("ff_1v3_0c", "ff", 1.3, 0, "low"),
        ("ff_1v3_70c", "ff", 1.3, 70, "low"),
    ],
    "Passives against the transistors": [
        ("ss_rclow_1v1_70c", "ss", 1.1, 70, "low"),
        ("ff_rchigh_1v1_70c", "ff", 1.1, 70, "high"),
    ],
    "Mixed process": [
        ("sf_1v2_27c", "sf", 1.2, 27, None),
        ("fs_1v2_27c", "fs", 1.2, 27, None),
    ],
}
CORNERS = [corner for corners in GROUPS.values() for corner in corners]


def config_lines():
    lines = ["# Crossing corners, written by scripts/crossings.py",
             'include = "signoff/halrail.toml"', 'name = "halrail_crossings"', ""]
    for name, process, supply, temperature, passives in CORNERS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}",
                  f"temp = {temperature}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    return lines


def row_names():
    # Map the labels of table.md (about, or else name) to row names
    names = {}
    for path in ROWS:
        with open(ROOT / path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                names[row.get("about", row["name"])] = row["name"]
    return names


def run_corner(corner, names, jobs):
    # Run the short testbenches at one corner and take signoff's verdict of every row
    out = f"build/crossings/{corner}"
    words = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0",
             "-j", str(jobs), "--out", out]
    code, seconds = simulate(words, out)
    if code not in (0, 1):
        raise RunFailed(f"signoff sim exited with {code}")
    results = {}
    for line in read_table(out):
        name = names.get(line["Row"])
        if name is None:
            raise RunFailed(f"{out}/spec/table.md: {line['Row']!r} is no row of {' or '.join(ROWS)}")
        status = STATUS.fullmatch(line["Status"])
        if not status:
            raise RunFailed(f"{name}: {line['Status']}, see {out}/spec")
        try:
            worst = float(line["Worst"])
        except ValueError:
            worst = math.nan
        if not math.isfinite(worst):
            raise RunFailed(f"{name}: the worst value {line['Worst']!r} is not a number")
        results[name] = {
            "worst": line["Worst"], "unit": line["Unit"], "limit": line["Limit"],
            "verdict": status["verdict"], "stretch": bool(status["stretch"]),
            "condition": line["Where"].removeprefix(corner).strip(),
        }
    if not results:
        raise RunFailed(f"{out}/spec/table.md holds no row")

    # Expect exit code 1 only for a binding row that is missed
    missed = [name for name, result in results.items() if result["verdict"] == "missed" and not result["stretch"]]
    if code == 1 and not missed:
        raise RunFailed(f"signoff sim exited with 1, but no binding row is missed, see {out}/spec")
    print(f"{corner}: {len(results)} rows, "
          f"{'missed ' + ', '.join(missed) if missed else 'no binding row missed'}", flush=True)
    return results, words


def page(results, words, jobs, minutes, made):
    names = list(next(iter(results.values())))
    command = " ".join(words).replace(words[words.index("--corner") + 1], "CORNER")
    lines = [
        "# halrail at the crossing corners",
        "",
        "The sign-off corners of halrail move process, supply and temperature together (ss at 1.1 V and "
        "0 C, ff at 1.3 V and 70 C). At the crossing corners below they pull apart, and the resistors and "
        "capacitors are set against the transistors, so a stage that works only where its errors cancel "
        "shows up here. The short testbenches (`thd` at 0.8 Vpp, `openloop`, `settle`, `startup` and "
        "`follow`) run at every crossing corner on the netlists that sign-off simulates, with the input pair "
        "and the summing stage drawn and extracted, without mismatch, and every row "
        "of the locked limits that they feed is judged there. Corners ss_1v1_0c and ff_1v3_70c are the "
        "sign-off corners ss_cold and ff_hot, repeated to complete their group.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name, process, supply, temperature, passives in CORNERS:
        lines.append(f"| {name} | {process} | {supply:.1f} | {temperature} | {passives or 'typical'} |")
    lines += [
        "",
        "## Running the crossings",
        "",
        f"The tables below were made by `make crossings` (`python3 scripts/crossings.py -j {jobs}`) at {made}. "
        f"The script writes `{CONFIG}`, which includes `signoff/halrail.toml`, and through it the locked limits, "
        f"and adds the corners above. It runs `{command}` once for each corner and reads the verdicts from "
        f"`spec/table.md` of each run. The whole run took {minutes:.1f} min on {jobs} cores. The crossings are "
        "not part of CI, and every run rewrites this page.",
        "",
        "The rows that the locked limits give at the typical corner only (`supply_current`, `function_tt` "
        "and `thd_1vpp`) are judged at every crossing corner here as well. `thd_1vpp` runs `thd` a second "
        "time at 1.0 Vpp, and `input_current` runs `follow` at 70 C at every corner. The mismatch rows "
        "are left out (`--samples 0`).",
        "",
        "## Results",
        "",
        "Each cell gives the row's worst value at that corner and the verdict of `signoff sim` (met, "
        "missed, or measured for a row with no limit). A stretch row gates nothing.",
        "",
    ]

    # Label each row with the condition that it adds to every corner
    labels = {}
    for name in names:
        conditions = [rows[name]["condition"] for rows in results.values() if rows[name]["condition"]]
        labels[name] = f"`{name}`" + (f" ({conditions[0]})" if conditions else "")
        labels[name] += ", stretch" if results[CORNERS[0][0]][name]["stretch"] else ""

    # Tabulate every row at every corner, one table for each group
    for group, corners in GROUPS.items():
        lines += [f"### {group}", "",
                  "| Row | Unit | Limit | " + " | ".join(corner[0] for corner in corners) + " |",
                  "|---|---|---|" + "---|" * len(corners)]
        for name in names:
            first = results[corners[0][0]][name]
            cells = [f"{results[corner[0]][name]['worst']}, {results[corner[0]][name]['verdict']}"
                     for corner in corners]
            lines.append(f"| {labels[name]} | {first['unit']} | {first['limit']} | " + " | ".join(cells) + " |")
        lines.append("")

    # List every miss
    misses = [(name, corner, result) for corner, rows in results.items()
              for name, result in rows.items() if result["verdict"] == "missed"]
    lines += ["## Misses", ""]
    if not misses:
        lines.append("No row misses its limit at any crossing corner.")
        return lines
    lines += [f"{len(misses)} values miss their limits at the crossing corners.", "",
              "| Row | Corner | Worst | Unit | Limit | Stretch |", "|---|---|---|---|---|---|"]
    for name, corner, result in misses:
        lines.append(f"| `{name}` | {corner} | {result['worst']} | {result['unit']} | {result['limit']} "
                     f"| {'yes' if result['stretch'] else 'no'} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="halrail short testbenches at the crossing corners")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff sim")
    options = parser.parse_args()
    started = time.monotonic()

    # Write the configuration, then run every corner even after a failure
    try:
        made = commit()
        write_config(CONFIG, config_lines())
        names = row_names()
    except RunFailed as error:
        print(f"crossings FAILED: {error}", flush=True)
        return 1
    results, failures, words = {}, [], []
    for corner, *_ in CORNERS:
        try:
            results[corner], words = run_corner(corner, names, options.jobs)
        except RunFailed as error:
            print(f"{corner}: FAILED, {error}", flush=True)
            failures.append(f"{corner}: {error}")
    if failures:
        print("crossings FAILED, doc/crossings.md is left as it was:", *failures, sep="\n  ", flush=True)
        return 1
    if any(list(rows) != list(results[CORNERS[0][0]]) for rows in results.values()):
        print("crossings FAILED: the corners did not report the same rows", flush=True)
        return 1

    # Write the page and repeat the misses
    minutes = (time.monotonic() - started) / 60
    write_page("doc/crossings.md", page(results, words, options.jobs, minutes, made))
    for corner, rows in results.items():
        for name, result in rows.items():
            if result["verdict"] == "missed":
                print(f"missed: {name} at {corner}, {result['worst']} {result['unit']} "
                      f"against {result['limit']}", flush=True)
    print(f"crossings done in {minutes:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
