# Model modes testbench: the control logic's RTL with the model in Icarus
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from logic.bench import BenchError, compile_icarus, progress

SOURCES = (Path("model/halrail.sv"), Path("logic/halrail_ctrl.sv"), Path("model/halrail_modes_tb.sv"))
TOP = "halrail_modes_tb"

# Parameters typed from a fit at the typical corner, named on their first line
PARAMETERS = Path("tests/cases/halrail_params_tt.dat")


def run_testbench(directory, image, parameters):
    # Run it, echo its progress as it comes, and read its one summary line
    progress(f"running {TOP} on {parameters}")
    command = ["vvp", "-n", str(image), f"+params={parameters.resolve()}"]
    lines = []
    with subprocess.Popen(command, cwd=directory, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            lines.append(line)
            if not line.startswith("failures ="):
                progress(line.rstrip())
    log = "".join(lines)
    (directory / f"{TOP}.log").write_text(log, encoding="utf-8")
    if run.returncode != 0 or "FATAL" in log:
        fatal = [line for line in lines if "FATAL" in line] or [f"exit {run.returncode}"]
        raise BenchError(f"vvp failed on {TOP}: {fatal[0].strip()}")
    found = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{TOP} printed {len(found)} lines 'failures = N', not one")
    return int(found[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    if not PARAMETERS.is_file():
        raise BenchError(f"{PARAMETERS} is missing")
    folder = os.environ.get("SIGNOFF_DIR")
    directory = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="halrail_modes_"))
    directory.mkdir(parents=True, exist_ok=True)
    progress(f"working in {directory}")
    count = run_testbench(directory, compile_icarus(directory, TOP, SOURCES), PARAMETERS)
    progress(f"{TOP}: failures = {count}")
    print(f"failures = {count}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"model modes: error: {error}", file=sys.stderr)
        sys.exit(1)
