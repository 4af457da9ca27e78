# halrail runs outside CI
import csv
import math
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MARKER = re.compile(r"<!-- table ([\w-]+) -->")
END = "<!-- end -->"


class RunFailed(Exception):
    pass


def commit():
    # Name the commit, and say so when a tracked file outside doc/ differs from it
    words = [["rev-parse", "--short=12", "HEAD"], ["status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"]]
    head, changed = (subprocess.run(["git", *command], cwd=ROOT, capture_output=True, text=True) for command in words)
    if head.returncode or changed.returncode:
        raise RunFailed(f"git failed: {(head.stderr + changed.stderr).strip()}")
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if changed.stdout.strip() else "")


def write_config(path, lines):
    # Write a configuration and let signoff read it before any run
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(lines).rstrip() + "\n")
    result = subprocess.run(["signoff", "validate", path], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunFailed(f"signoff validate {path} failed: {(result.stdout + result.stderr).strip()}")
    print(f"wrote {path}", flush=True)


def simulate(words, out):
    # Run one signoff command into an emptied folder and pass its output through
    shutil.rmtree(ROOT / out, ignore_errors=True)
    print(f"running {' '.join(words)}", flush=True)
    started = time.monotonic()
    try:
        code = subprocess.run(words, cwd=ROOT).returncode
    except OSError as error:
        raise RunFailed(f"{words[0]} did not start: {error.strerror}") from None
    seconds = time.monotonic() - started
    print(f"finished in {seconds:.0f} s with exit code {code}", flush=True)
    return code, seconds


def read_values(out):
    # Read spec/values.csv, one printed value a line, each a finite number
    path = ROOT / out / "spec" / "values.csv"
    if not path.is_file():
        raise RunFailed(f"{out}/spec/values.csv is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise RunFailed(f"{out}/spec/values.csv has the columns {reader.fieldnames}, not {VALUE_COLUMNS}")
        entries = [(entry, number(entry["value"])) for entry in reader]
    for entry, value in entries:
        if not math.isfinite(value):
            raise RunFailed(f"{out}/spec/values.csv: {entry['row']} at {entry['where']} is {entry['value']!r}")
    return [{"row": entry["row"], "where": entry["where"], "value": value} for entry, value in entries]


def read_table(out):
    # Read spec/table.md, one judged row a line
    path = ROOT / out / "spec" / "table.md"
    if not path.is_file():
        raise RunFailed(f"{out}/spec/table.md is missing")
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in path.read_text().splitlines() if line.startswith("|")]
    if not rows or rows[0] != TABLE_COLUMNS or any(len(row) != len(TABLE_COLUMNS) for row in rows):
        raise RunFailed(f"{out}/spec/table.md is no table with the columns {TABLE_COLUMNS}")
    return [dict(zip(TABLE_COLUMNS, row)) for row in rows[2:]]


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return math.nan


def made_by(runs, made, jobs):
    # Name the commands, the commit, the cores and the time behind a table
    seconds = sum(seconds for _, seconds in runs)
    spent = f"{seconds / 60:.1f} min" if seconds >= 600 else f"{seconds:.0f} s"
    commands = " and ".join(f"`{' '.join(words)}`" for words, _ in runs)
    return f"Made by {commands} at {made} on {jobs} cores in {spent}."


def table(header, rows, origin):
    lines = [origin, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def fill_page(path, blocks):
    # Replace what lies between each table's markers, and nothing else
    lines = (ROOT / path).read_text().splitlines()
    found = [match[1] for match in map(MARKER.fullmatch, lines) if match]
    for name in sorted(set(found) | set(blocks)):
        if found.count(name) != 1:
            raise RunFailed(f"{path}: the marker <!-- table {name} --> stands {found.count(name)} times, not once")
        if name not in blocks:
            raise RunFailed(f"{path}: no table {name} is made for its marker")
    page, inside = [], None
    for line in lines:
        match = MARKER.fullmatch(line)
        if inside and (match or line != END):
            if match:
                raise RunFailed(f"{path}: table {inside} has no {END} before the next table")
            continue
        page += [line, "", *blocks[match[1]], ""] if match else [line]
        inside = match[1] if match else None
    if inside:
        raise RunFailed(f"{path}: table {inside} has no {END}")
    (ROOT / path).write_text("\n".join(page) + "\n")
    print(f"wrote {path}", flush=True)
