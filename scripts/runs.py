# halrail runs outside CI
import csv
import math
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RunFailed(Exception):
    pass


def commit():
    # Name the commit, and say so when a tracked file outside doc/ differs from it
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RunFailed(f"git rev-parse failed: {head.stderr.strip()}")
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                             cwd=ROOT, capture_output=True, text=True)
    if changes.returncode != 0:
        raise RunFailed(f"git status failed: {changes.stderr.strip()}")
    text = f"commit {head.stdout.strip()}"
    return text + " with uncommitted changes" if changes.stdout.strip() else text


def write_config(path, lines):
    # Write a configuration and let signoff read it before any run
    target = ROOT / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines).rstrip() + "\n")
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
    # Read spec/values.csv, one printed value a line
    path = ROOT / out / "spec" / "values.csv"
    if not path.is_file():
        raise RunFailed(f"{path.relative_to(ROOT)} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise RunFailed(f"{path.relative_to(ROOT)} has the columns {reader.fieldnames}, not {VALUE_COLUMNS}")
        entries = []
        for entry in reader:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise RunFailed(f"{path.relative_to(ROOT)} line {reader.line_num}: "
                                f"{entry['row']} at {entry['where']} is not a number ({entry['value']!r})")
            entries.append({"row": entry["row"], "where": entry["where"], "value": value, "unit": entry["unit"]})
    return entries


def read_table(out):
    # Read spec/table.md, one judged row a line
    path = ROOT / out / "spec" / "table.md"
    if not path.is_file():
        raise RunFailed(f"{path.relative_to(ROOT)} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_COLUMNS:
        raise RunFailed(f"{path.relative_to(ROOT)} has no table with the columns {TABLE_COLUMNS}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise RunFailed(f"{path.relative_to(ROOT)}: cannot split {line!r}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def write_page(path, lines):
    target = ROOT / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path}", flush=True)
