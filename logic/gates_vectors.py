# Control logic vectors for the transistor-level run
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = Path("logic/halrail_ctrl.sv")
TESTBENCH = Path("logic/halrail_ctrl_tb.sv")
OUTPUT = Path("build/logic")

# The testbench clocks at 400 kHz (2.5 us). Its events are scaled onto a
# 440 kHz clock, the datasheet's highest, with a half period of 1136.363 ns.
TESTBENCH_PERIOD_PS = 2_500_000
HALF_PS = 1_136_363
PERIOD_PS = 2 * HALF_PS
EDGE_PS = 2_000

# ph is read 50 ns before every edge of clk
SAMPLE_BEFORE_PS = 50_000

# Samples this soon after en moves are not judged, since the reset takes
# some nanoseconds through the gates and none in the RTL.
EN_SETTLE_PS = 200_000
TAIL_CLOCKS = 2

DUMP = """`timescale 1ns / 1ps
module halrail_ctrl_dump;
  initial begin
    $dumpfile("halrail_ctrl_tb.vcd");
    $dumpvars(1, halrail_ctrl_tb.clk, halrail_ctrl_tb.en, halrail_ctrl_tb.chop);
  end
endmodule
"""


class VectorError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run(command, directory, what):
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise VectorError(f"{what} failed: {log.strip()[-2000:]}")
    return log


def compile_and_run(directory, top, sources, what):
    image = directory.resolve() / f"{top.split(',')[0]}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)]
    for name in top.split(","):
        command += ["-s", name]
    log = run(command + [str(source.resolve()) for source in sources], directory, f"iverilog on {what}")
    if log.strip():
        raise VectorError(f"iverilog warns on {what}: {log.strip()}")
    return run(["vvp", "-n", str(image)], directory, f"vvp on {what}")


def read_vcd(path, names):
    # Value changes of one-bit signals, as (time in ps, value) lists
    text = path.read_text(encoding="utf-8")
    if not re.search(r"\$timescale\s+1ps\s+\$end", text):
        raise VectorError(f"{path} is not in picoseconds")
    codes = {code: name for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\w+)\s+\$end", text) if name in names}
    if sorted(codes.values()) != sorted(names):
        raise VectorError(f"{path} lacks some of {', '.join(names)}")
    changes = {name: [] for name in names}
    time = 0
    body = re.sub(r"\$comment\b.*?\$end", " ", text.split("$enddefinitions $end", 1)[1], flags=re.DOTALL)
    for token in body.split():
        if token.startswith("#"):
            time = int(token[1:])
        elif token[0] in "01xz" and token[1:] in codes:
            changes[codes[token[1:]]].append((time, token[0]))
        elif not token.startswith("$") and token[0] not in "01xzbr":
            raise VectorError(f"{path}: cannot read '{token}'")
    return changes, time


def scale(time):
    return round(time * PERIOD_PS / TESTBENCH_PERIOD_PS)


def levels(changes, name):
    # Scaled changes with x taken as low, repeated levels dropped
    found, level = [], "0"
    for time, value in changes:
        value = "0" if value == "x" else value
        if value not in "01":
            raise VectorError(f"{name} is {value} at {time} ps")
        if value != level:
            found.append((scale(time), value))
            level = value
    return found


def release_clear(events):
    # Move every rise of en to the middle of a low half of clk. Released
    # near a rising edge, or with clk high, the synchroniser may take either
    # of two clocks, and the RTL always takes the earlier, so the two could
    # not be compared afterwards.
    moved = []
    for index, (time, value) in enumerate(events):
        if value == "1":
            periods = (time - HALF_PS // 2 + PERIOD_PS - 1) // PERIOD_PS
            time = max(periods, 0) * PERIOD_PS + HALF_PS // 2
            if index + 1 < len(events) and time >= events[index + 1][0]:
                raise VectorError(f"en at {time} ps moved past its next change")
        moved.append((time, value))
    return moved


def pwl(name, node, events):
    # Each change centred on its instant, with 2 ns edges
    points = ["0 0"]
    level = "0"
    for time, value in events:
        points.append(f"{(time - EDGE_PS // 2) / 1e12:.12g} {'{vdd}' if level == '1' else '0'}")
        points.append(f"{(time + EDGE_PS // 2) / 1e12:.12g} {'{vdd}' if value == '1' else '0'}")
        level = value
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def replay(events, stop):
    # The same stimulus through the RTL, with ph read just before each edge of clk
    lines = ["`timescale 1ps / 1ps", "module halrail_ctrl_replay;", "  logic clk = 1'b0;", "  logic en = 1'bx;",
             "  logic chop = 1'b0;", "  wire ph;", "", "  halrail_ctrl dut (.clk(clk), .en(en), .chop(chop), .ph(ph));", "",
             f"  always #{HALF_PS} clk = ~clk;", "",
             f"  always @(clk) begin", f"    #{HALF_PS - SAMPLE_BEFORE_PS};", "    $display(\"sample %0t %b\", $time, ph);", "  end", ""]
    for name, changes in events.items():
        # start en unknown and drop it at once, as the deck's source starts low
        lines.append("  initial begin")
        last = 1 if name == "en" else 0
        if name == "en":
            lines.append("    #1 en = 1'b0;")
        for time, value in changes:
            lines.append(f"    #{time - last} {name} = 1'b{value};")
            last = time
        lines.append("  end")
    lines += ["", f"  initial #{stop} $finish;", "endmodule", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the stimulus and the expected ph for the transistor-level run of halrail_ctrl")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise VectorError(f"{tool} is not installed")
    work = options.output / "vectors"
    work.mkdir(parents=True, exist_ok=True)

    # run the testbench and keep its inputs
    progress("running halrail_ctrl_tb with its inputs dumped")
    (work / "halrail_ctrl_dump.sv").write_text(DUMP, encoding="utf-8")
    log = compile_and_run(work, "halrail_ctrl_tb,halrail_ctrl_dump", [DESIGN, TESTBENCH, work / "halrail_ctrl_dump.sv"], "the testbench")
    if not re.search(r"^failures = 0$", log, re.MULTILINE):
        raise VectorError("the testbench did not end with failures = 0")
    changes, end = read_vcd(work / "halrail_ctrl_tb.vcd", ["clk", "en", "chop"])
    events = {"en": release_clear(levels(changes["en"], "en")), "chop": levels(changes["chop"], "chop")}
    stop = scale(end) + TAIL_CLOCKS * PERIOD_PS
    progress(f"{len(events['en'])} changes of en and {len(events['chop'])} of chop in {stop / 1e6:.1f} us")

    # replay on the 440 kHz clock
    progress("replaying them through the RTL")
    (work / "halrail_ctrl_replay.sv").write_text(replay(events, stop), encoding="utf-8")
    log = compile_and_run(work, "halrail_ctrl_replay", [DESIGN, work / "halrail_ctrl_replay.sv"], "the replay")
    samples = [(int(time), value) for time, value in re.findall(r"^sample (\d+) (\S+)$", log, re.MULTILINE)]
    if len(samples) < 2 * (stop // PERIOD_PS) - 2:
        raise VectorError(f"the replay gave {len(samples)} samples")
    if any(value not in "01" for _, value in samples):
        raise VectorError("the RTL's ph is unknown at a sample")
    en_times = [time for time, _ in events["en"]]
    judged = [(time, value) for time, value in samples if not any(0 <= time - moved < EN_SETTLE_PS for moved in en_times)]

    # Write every edge of clk into the deck's sources, since ngspice's periodic
    # pulse at times lost a breakpoint after hundreds of periods and stepped
    # over an edge.
    clock = [(time, "1" if time // HALF_PS % 2 else "0") for time in range(HALF_PS, stop, HALF_PS)]
    stimulus = ["* halrail_ctrl stimulus, typed by logic/gates_vectors.py", f"* {stop / 1e6:.3f} us at 440 kHz",
                pwl("vclk", "clk", clock), pwl("ven", "en", events["en"]), pwl("vchop", "chop", events["chop"]), ""]
    (options.output / "ctrl_stimulus.sp").write_text("\n".join(stimulus), encoding="utf-8")
    expected = ["# time_ps ph", *(f"{time} {value}" for time, value in judged)]
    (options.output / "ctrl_expected.txt").write_text("\n".join(expected) + "\n", encoding="utf-8")
    progress(f"{len(judged)} of {len(samples)} samples judged, {sum(value == '1' for _, value in judged)} of them in phase B")


if __name__ == "__main__":
    try:
        main()
    except (VectorError, OSError) as error:
        print(f"gates_vectors: error: {error}", file=sys.stderr)
        sys.exit(1)
