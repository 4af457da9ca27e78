# Finger probes for the sweep testbenches
import fnmatch
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FET = re.compile(r"sky130_fd_pr__[np]fet\w*")
PROBE = re.compile(r"^(?P<indent>\s*)\*probe\s+(?P<name>\w+)\s+(?P<kind>current|gmbs|margin)\s+(?P<paths>.+)$")
FIGURE = re.compile(r"^\w+ = \S+$")
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)
SCALE = {"current": "1e6", "gmbs": "1e6", "margin": "1000"}


class ProbeError(Exception):
    pass


class Device:
    def __init__(self, name, nodes, master, parameters):
        self.name, self.master = name, master
        self.drain, self.gate, self.source, self.bulk = nodes[:4]
        try:
            self.fingers = int(float(parameters.get("nf", 1)))
            self.width = float(parameters["w"]) / self.fingers
            self.length = float(parameters["l"])
        except (KeyError, ValueError):
            raise ProbeError(f"{name}: cannot read w, l and nf from {parameters}") from None
        if parameters.get("m", "1") != "1":
            raise ProbeError(f"{name}: m = {parameters['m']} is not read, draw the fingers with nf")

    def nets(self):
        return (self.master, self.gate, self.bulk, frozenset((self.drain, self.source)))

    def size(self):
        return (round(self.width, 6), round(self.length, 6))


def read_spice(text):
    # Split a netlist into top-level instances and subcircuits of instances
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(" $")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    top, cells, body = [], {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            body = cells[words[1]] = []
        elif words[0] == ".ends":
            body = None
        elif words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            (top if body is None else body).append((plain[0], plain[1:-1], plain[-1], parameters))
    return top, cells


def devices(instances):
    return [Device(*instance) for instance in instances if FET.fullmatch(instance[2])]


def map_fingers(schematic, netlist):
    # Find each schematic device's fingers by their nets, with drain and source either way round
    found = {}
    for device in schematic:
        matched = [finger for finger in netlist if finger.nets() == device.nets()]
        if not matched:
            raise ProbeError(f"{device.name} maps to no finger")
        sized = [finger for finger in matched if finger.size() == device.size()]
        if not sized:
            sizes = sorted({f"w={finger.width:g} l={finger.length:g}" for finger in matched})
            raise ProbeError(f"{device.name} (w={device.width:g} l={device.length:g} a finger) maps to fingers of "
                             f"another size: {', '.join(sizes)}")
        found[device.name] = sized

    # Check that parallel devices of one size get exactly their fingers
    for device in schematic:
        twins = [other for other in schematic if (other.nets(), other.size()) == (device.nets(), device.size())]
        expected = sum(twin.fingers for twin in twins)
        drawn = sum(finger.fingers for finger in found[device.name])
        if drawn != expected:
            raise ProbeError(f"{device.name} and its parallel twins have {expected} fingers, the netlist {drawn}")
    return found


def resolve(path, top, cells):
    # Follow an instance path down to its cell, e.g. xbuf.xpair.xmna
    *instances, pattern = path.lower().split(".")
    scope, cell = top, None
    for name in instances:
        match = [instance for instance in scope if instance[0] == name]
        if not match or match[0][2] not in cells:
            raise ProbeError(f"{path}: no subcircuit instance {name}")
        cell = match[0][2]
        scope = cells[cell]
    if cell is None:
        raise ProbeError(f"{path}: name a device inside a subcircuit instance")
    return ".".join(instances), cell, pattern


def expand(indent, name, kind, paths, top, cells, schematics):
    # Write one probe as ngspice lines over the fingers of the devices it names
    fingers, wanted = [], 0
    for path in paths:
        prefix, cell, pattern = resolve(path, top, cells)
        schematic = devices(schematics[cell])
        chosen = [device for device in schematic if fnmatch.fnmatchcase(device.name, pattern)]
        if not chosen:
            raise ProbeError(f"{name}: no device {pattern} in the schematic of {cell}")
        found = map_fingers(schematic, devices(cells[cell]))
        wanted += sum(device.fingers for device in chosen)
        for device in chosen:
            for finger in found[device.name]:
                sign = "" if finger.drain == device.drain else "-"
                entry = (f"{prefix}.{finger.name}", sign, finger.fingers, finger.master)
                if entry not in fingers:
                    fingers.append(entry)
    if sum(entry[2] for entry in fingers) != wanted:
        raise ProbeError(f"{name}: {' '.join(paths)} share fingers with devices that the probe leaves out")

    # The kit's BSIM4 gives id in the channel's own direction, but vds with the netlist's drain first,
    # so a finger drawn with drain and source exchanged reads -vds.
    probes = [(f"@m.{path}.m{master}", sign) for path, sign, _, master in fingers]
    if kind == "margin":
        lines = [f"let {name} = vector({len(probes)})"]
        lines += [f"let {name}[{index}] = {sign}{probe}[vds] - {probe}[vdsat]"
                  for index, (probe, sign) in enumerate(probes)]
        lines.append(f"let {name} = vecmin({name}) * {SCALE[kind]}")
    else:
        parameter = "id" if kind == "current" else "gmbs"
        lines = [f"let {name} = 0"] + [f"let {name} = {name} + {probe}[{parameter}]" for probe, _ in probes]
        lines.append(f"let {name} = {name} * {SCALE[kind]}")
    return [indent + line for line in lines], [path for path, _, _, _ in fingers]


def inline(path, cells):
    # Copy an included file's lines in its place, with its own includes and the project's root
    # Cell files that the netlist replaces are left out.
    text = path.read_text().replace("$ROOT", str(ROOT))
    included_cells = read_spice(text)[1]
    if included_cells and set(included_cells) <= set(cells):
        return []
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += inline((path.parent / words[1]).resolve(), cells)
        else:
            lines.append(line)
    return lines


def assemble(deck, header, netlist, schematics):
    # Put the corner's models and cells in place of the deck's own, and expand its probes
    lines = deck.read_text().splitlines()
    cells = read_spice(netlist.read_text())[1]
    out = [lines[0], f".include {header}", f".include {netlist}"]
    probes = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include":
            for included in inline((deck.parent / words[1]).resolve(), cells):
                if included.split()[:1] != [".end"]:
                    out.append(included)
            continue
        out.append(line)
    top, included_cells = read_spice("\n".join(out))
    cells = {**included_cells, **cells}
    for number, line in enumerate(out):
        match = PROBE.match(line)
        if match:
            expanded, fingers = expand(match["indent"], match["name"], match["kind"], match["paths"].split(),
                                       top, cells, schematics)
            out[number] = "\n".join(expanded)
            probes.append(f"{match['name']}: {match['paths']} -> {' '.join(fingers)}")
    return "\n".join(out) + "\n", probes


def main():
    deck = Path(sys.argv[1]).resolve()
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1

    # Write the deck and the fingers behind every probe
    schematics = {}
    for path in sorted((ROOT / "blocks").glob("*.spice")):
        schematics.update(read_spice(path.read_text())[1])
    try:
        text, probes = assemble(deck, header, netlist, schematics)
    except (ProbeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target = folder / deck.name
    target.write_text(text)
    (folder / "fingers.txt").write_text("\n".join(probes) + "\n")
    print(f"wrote {target.name} with {len(probes)} probes", file=sys.stderr, flush=True)

    # Run ngspice and pass its figures on
    result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    found = FAILED.search(log)
    if result.returncode != 0 or found:
        print(f"error: ngspice failed on {target.name}: {found.group(0) if found else result.returncode}",
              file=sys.stderr)
        return 1
    print("\n".join(line for line in log.splitlines() if FIGURE.match(line)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
