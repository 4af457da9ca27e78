# Compile and run the model testbench in Icarus
import subprocess
from pathlib import Path

from measure import wave
from measure.cli import MeasureError

SOURCES = ("model/halrail.sv", "logic/halrail_ctrl.sv", "model/halrail_tb.sv")


def compile_model(root, directory, step_ns=1.0):
    # Build the testbench with its time step, and fail on any warning
    image = Path(directory) / f"halrail_tb_{float(step_ns)!r}ns.vvp"
    sources = [str(Path(root) / source) for source in SOURCES]
    command = ["iverilog", "-g2012", "-Wall", "-s", "halrail_tb", "-P", f"halrail_tb.STEP_NS={float(step_ns)!r}", "-o", str(image), *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasureError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")
    return image


def run_model(image, directory, parameters, name, stop, pwl=None, sine=None, every=1, sleep=None, chop=None):
    # Run one stimulus, a PWL list of (time, level) or a sine (offset, amplitude, frequency)
    # A sleep is (en falls, en rises), and chopping is (chop rises, first clk rise, clk period), in seconds.
    directory = Path(directory)
    record = directory / f"{name}.txt"
    arguments = [f"+params={parameters}", f"+stop={float(stop):.12g}", f"+out={record}", f"+every={every}"]
    if sleep is not None:
        arguments += [f"+sleep={float(sleep[0]):.12g}", f"+wake={float(sleep[1]):.12g}"]
    if chop is not None:
        start, first, period = chop
        arguments += [f"+chop={float(start):.12g}", f"+clock_start={float(first):.12g}", f"+clock_period={float(period):.12g}"]
    if pwl is not None:
        stimulus = directory / f"{name}_pwl.txt"
        stimulus.write_text("".join(f"{float(time):.12g} {float(level):.12g}\n" for time, level in pwl), encoding="ascii")
        arguments.append(f"+pwl={stimulus}")
    elif sine is not None:
        offset, amplitude, frequency = sine
        arguments += ["+sine", f"+offset={float(offset):.12g}", f"+amplitude={float(amplitude):.12g}", f"+frequency={float(frequency):.12g}"]
    else:
        raise MeasureError("a model run needs a PWL or a sine")
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        lines = (result.stdout + result.stderr).strip().splitlines()
        fatal = [line for line in lines if "FATAL" in line] or lines[-1:] or ["no output"]
        raise MeasureError(f"model run {name} failed: {fatal[0].strip()}")
    return wave.read(str(record))
