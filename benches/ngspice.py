# ==============================================================================
# ngspice.py   Batch runs of ngspice for the command benches
# ==============================================================================
"""Set-up and batch runs of ngspice in a bench's run folder."""

import os
import re
import resource
import subprocess

import measure

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Option lines of a transient, tried in turn: the configuration's own
# reltol first, then tighter ones
RETRIES = ("", ".option reltol=5e-5", ".option reltol=2.5e-5")


# signoff writes this line above a cell that Magic extracted from its layout
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic\s*$", re.M)

# a deck's own copy of a project cell
CELL_INCLUDE = re.compile(r"^\.include\s+spice/(\w+)\.sp\s*$", re.I)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\w+)", re.M | re.I)

# Cells whose extraction holds the project's other cells, flat
PARENTS = ("vitora_core",)

# Wire resistances are ohms to kilohms. signoff ties each floating net to
# ground through 1e15 ohm, which is no wire.
WIRE_OHMS = 1e6

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class TimestepError(measure.MeasureError):
    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def signoff_includes():
    """The models and cells that signoff gives a command bench."""
    return "\n".join([f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"])


def read_netlist(netlist):
    try:
        with open(netlist) as handle:
            return handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {netlist}: {error}") from error


def netlist_cells(netlist):
    """Names of the subcircuits that a netlist defines."""
    return {name.lower() for name in SUBCIRCUIT.findall(read_netlist(netlist))}


def own_cells(lines, netlist=None):
    """Deck lines less the includes of project cells that signoff's netlist holds.

    A level above a drawn cell (vitora_core) comes from the netlist once it is
    drawn, so the deck's schematic copy must not define it a second time.
    """
    held = netlist_cells(netlist or os.environ["SIGNOFF_NETLIST"])
    kept = []
    for line in lines:
        match = CELL_INCLUDE.match(line.strip())
        if match and match.group(1).lower() in held:
            kept.append(f"* {match.group(1)} from the signoff netlist")
        else:
            kept.append(line)
    return kept


def extracted_ring(cells):
    """True when the ring is simulated from its extraction, alone or inside a parent."""
    return any(name in cells for name in ("vitora_ring",) + PARENTS)


def spice_value(token):
    """A SPICE number with its scale suffix, such as 1.5k or 1e15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*",
                         token.lower())
    if not match:
        raise measure.MeasureError(f"'{token}' is no SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def extracted_cells(netlist):
    """The cells that the netlist holds as extracted by Magic, with what was extracted."""
    text = read_netlist(netlist)
    cells = {}
    for match in EXTRACTED.finditer(text):
        name = match.group(1)
        body = re.search(rf"^\.subckt {name}\s(.*?)^\.ends", text[match.end():], re.M | re.S)
        if body is None:
            raise measure.MeasureError(f"{netlist} names {name} as extracted but holds no "
                                       "subcircuit of that name")
        wires = []
        for line in body.group(1).splitlines():
            if line.startswith(("R", "r")):
                fields = line.split()
                if len(fields) < 4:
                    raise measure.MeasureError(f"unparsed resistor in {name}: {line}")
                wires.append(spice_value(fields[3]))
        with_resistance = any(value < WIRE_OHMS for value in wires)
        cells[name] = "resistance and capacitance" if with_resistance else "capacitance only"
    return cells


def source_line(cells):
    """The source line that a bench prints above its figures, from extracted_cells."""
    if not cells:
        return "source: transistors, every cell schematic"
    groups = {}
    for name, extraction in sorted(cells.items()):
        groups.setdefault(extraction, []).append(name)
    parts = [f"{', '.join(names)} extracted by Magic with {extraction}"
             for extraction, names in groups.items()]
    parents = [name for name in sorted(cells) if name in PARENTS]
    if parents:
        parts.append(f"{', '.join(parents)} flat, with its blocks and the wiring between them")
    return f"source: transistors; {'; '.join(parts)}; other cells schematic"


def write_spiceinit(folder, root):
    """One thread, the kit's compiled models, and the project on the sourcepath."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {os.path.join(models, name)}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {root} )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, name, deck):
    """Run one deck in batch mode; returns its output and CPU seconds."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(text)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    lowered = text.lower()
    if "timestep too small" in lowered:
        raise TimestepError(f"ngspice run {name} stopped with timestep too small, see {name}.log",
                            cpu)
    failed = (result.returncode != 0
              or any(line.lstrip().startswith("error") for line in lowered.splitlines())
              or "aborted" in lowered)
    if failed:
        raise measure.MeasureError(f"ngspice run {name} failed, see {name}.log")
    return result.stdout, cpu


def run_transient(folder, name, make_deck):
    """Run a transient deck made by make_deck(option_line).

    SG13G2's models stop a transient with 'timestep too small' at a few
    start-up and switching events, and which event depends on the step
    sequence. Such a run is repeated with a tighter reltol, which takes
    smaller steps through the event, and the log of each stopped attempt is
    kept. Returns the output, the CPU seconds of all attempts and the number
    of repeats.
    """
    cpu = 0.0
    for repeat, option in enumerate(RETRIES):
        attempt = name if repeat == 0 else f"{name}_{repeat}"
        try:
            stdout, seconds = run(folder, attempt, make_deck(option))
            return stdout, cpu + seconds, repeat
        except TimestepError as stop:
            cpu += stop.cpu
    raise measure.MeasureError(f"ngspice run {name} stopped with timestep too small "
                               f"at every tolerance tried")
