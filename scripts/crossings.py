#!/usr/bin/env python3
# halrail short testbenches at the crossing corners
import argparse
import math
import re
import sys
import tomllib

from runs import ROOT, RunFailed, commit, fill_page, made_by, number, read_table, simulate, table, write_config

CONFIG = "build/crossings/halrail_crossings.toml"
ROWS = ["signoff/halrail.limits.toml", "signoff/halrail.toml"]
BENCHES = ["thd", "openloop", "settle", "startup", "follow", "powerdown", "outleak", "wakesine", "phasecell", "modechange"]
STATUS = re.compile(r"(?P<verdict>met|missed|measured) on the [\w-]+(?P<stretch> \(stretch\))?")

# Corners by table: name, process, supply, temperature, resistors and capacitors
GROUPS = {
    "apart": [("ss_1v1_0c", "ss", 1.1, 0, "high"), ("ss_1v1_70c", "ss", 1.1, 70, "high"),
              ("ss_1v3_0c", "ss", 1.3, 0, "high"), ("ss_1v3_70c", "ss", 1.3, 70, "high"),
              ("ff_1v1_0c", "ff", 1.1, 0, "low"), ("ff_1v1_70c", "ff", 1.1, 70, "low"),
              ("ff_1v3_0c", "ff", 1.3, 0, "low"), ("ff_1v3_70c", "ff", 1.3, 70, "low")],
    "passives": [("ss_rclow_1v1_70c", "ss", 1.1, 70, "low"), ("ff_rchigh_1v1_70c", "ff", 1.1, 70, "high")],
    "mixed": [("sf_1v2_27c", "sf", 1.2, 27, None), ("fs_1v2_27c", "fs", 1.2, 27, None)],
}
CORNERS = [corner for corners in GROUPS.values() for corner in corners]


def config_lines():
    lines = ["# Crossing corners, written by scripts/crossings.py", 'include = "signoff/halrail.toml"',
             'name = "halrail_crossings"', ""]
    for name, process, supply, temperature, passives in CORNERS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}",
                  f"temp = {temperature}", *([f'res = "{passives}"', f'cap = "{passives}"'] if passives else []), ""]
    return lines


def row_names():
    # Map the labels of table.md (about, or else name) to row names and their own corners
    names = {}
    for path in ROWS:
        with open(ROOT / path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                names[row.get("about", row["name"])] = (row["name"], row.get("corners"))
    return names


def run_corner(corner, names, jobs):
    # Run the short testbenches at one corner and take signoff's verdict of every row
    out = f"build/crossings/{corner}"
    words = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0", "-j", str(jobs), "--out", out]
    code, seconds = simulate(words, out)
    if code not in (0, 1):
        raise RunFailed(f"signoff sim exited with {code}")
    results = {}
    for line in read_table(out):
        (name, own), status = names.get(line["Row"], (None, None)), STATUS.fullmatch(line["Status"])
        if name is None:
            raise RunFailed(f"{out}/spec/table.md: {line['Row']!r} is no row of {' or '.join(ROWS)}")
        if not status:
            raise RunFailed(f"{name}: {line['Status']}, see {out}/spec")
        if not math.isfinite(number(line["Worst"])):
            raise RunFailed(f"{name}: the worst value {line['Worst']!r} is not a number")
        results[name] = {**line, "verdict": status["verdict"], "stretch": bool(status["stretch"]),
                         "condition": line["Where"].removeprefix(corner).strip(), "own": own}

    # Expect exit code 1 only for a binding row that is missed
    missed = [name for name, result in results.items() if result["verdict"] == "missed" and not result["stretch"]]
    if not results or (code == 1) != bool(missed):
        raise RunFailed(f"signoff sim exited with {code} for the misses {missed}, see {out}/spec")
    print(f"{corner}: {len(results)} rows, missed {', '.join(missed) or 'none'}", flush=True)
    return results, words, seconds


def tables(results, origin):
    first = results[CORNERS[0][0]]
    labels = {name: f"`{name}`" + (f" ({row['condition']})" if row["condition"] else "")
              + (", stretch" if row["stretch"] else "") for name, row in first.items()}
    blocks = {"crossings-corners": table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                                         [[*corner[:4], corner[4] or "typical"] for corner in CORNERS], origin)}
    # Show a row that holds at named corners only as measured here, not judged
    def cell(row):
        return f"{row['Worst']}, " + (f"{row['verdict']}" if not row["own"] else f"judged at {', '.join(row['own'])} only")

    for group, corners in GROUPS.items():
        rows = [[labels[name], first[name]["Unit"], first[name]["Limit"],
                 *(cell(results[corner][name]) for corner, *_ in corners)] for name in first]
        blocks[f"crossings-{group}"] = table(["Row", "Unit", "Limit", *(corner for corner, *_ in corners)], rows, origin)
    misses = [[f"`{name}`", corner, row["Worst"], row["Unit"], row["Limit"], "yes" if row["stretch"] else "no"]
              for corner, rows in results.items() for name, row in rows.items()
              if row["verdict"] == "missed" and not row["own"]]
    blocks["crossings-misses"] = table(["Row", "Corner", "Worst", "Unit", "Limit", "Stretch"],
                                       misses or [["none", "", "", "", "", ""]], origin)
    return blocks


def main():
    parser = argparse.ArgumentParser(description="halrail short testbenches at the crossing corners")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff sim")
    options = parser.parse_args()

    # Write the configuration, then run every corner even after a failure
    results, failures, seconds = {}, [], 0.0
    try:
        made = commit()
        write_config(CONFIG, config_lines())
        names = row_names()
        for corner, *_ in CORNERS:
            try:
                results[corner], words, spent = run_corner(corner, names, options.jobs)
                seconds += spent
            except RunFailed as error:
                print(f"{corner}: FAILED, {error}", flush=True)
                failures.append(f"{corner}: {error}")
        if failures:
            raise RunFailed("\n  ".join(["doc/crossings.md is left as it was:", *failures]))
        if any(list(rows) != list(results[CORNERS[0][0]]) for rows in results.values()):
            raise RunFailed("the corners did not report the same rows")

        # Fill the page with the command of the last corner, written for any corner
        words[words.index("--corner") + 1], words[-1] = "CORNER", "build/crossings/CORNER"
        fill_page("doc/crossings.md", tables(results, made_by([(words, seconds)], made, options.jobs)))
    except RunFailed as error:
        print(f"crossings FAILED: {error}", flush=True)
        return 1
    for corner, rows in results.items():
        for name, row in rows.items():
            if row["verdict"] == "missed" and not row["own"]:
                print(f"missed: {name} at {corner}, {row['Worst']} {row['Unit']} against {row['Limit']}", flush=True)
    print(f"crossings done in {seconds / 60:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
