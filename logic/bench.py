# Control logic testbenches in Icarus
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

DESIGN = Path("logic/halrail_ctrl.sv")
TESTBENCHES = (("halrail_ctrl_tb", "failures"), ("halrail_ctrl_reset_tb", "reset_failures"))


class BenchError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def compile_icarus(directory, top, sources):
    # Build one testbench, and fail on any warning
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = directory / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)]
    progress(f"compiling {top}")
    result = subprocess.run(command, capture_output=True, text=True)
    (directory / f"{top}.compile.log").write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"iverilog failed on {top}: {(result.stderr or result.stdout).strip()}")
    return image


def compile_testbench(directory, name):
    return compile_icarus(directory, name, [DESIGN, Path("logic") / f"{name}.sv"])


def run_testbench(directory, name, figure, image):
    # Run one testbench and read its one summary line
    progress(f"running {name}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log, encoding="utf-8")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            progress(f"  {line}")
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name}: exit {result.returncode}")
    found = re.findall(rf"^{figure} = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} lines '{figure} = N', not one")
    count = int(found[0])
    progress(f"{name}: {figure} = {count}")
    return count


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = os.environ.get("SIGNOFF_DIR")
    directory = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="halrail_ctrl_"))
    directory.mkdir(parents=True, exist_ok=True)
    progress(f"working in {directory}")

    # Compile both testbenches before running either
    images = [compile_testbench(directory, name) for name, _ in TESTBENCHES]
    figures = [(figure, run_testbench(directory, name, figure, image))
               for (name, figure), image in zip(TESTBENCHES, images)]
    for figure, count in figures:
        print(f"{figure} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
