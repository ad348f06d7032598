# ==============================================================================
# ngspice.py   Batch runs of ngspice for the command benches
# ==============================================================================
"""Set-up and batch runs of ngspice in a bench's run folder."""

import os
import resource
import subprocess

import measure

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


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
    lowered = text.lower()
    failed = (result.returncode != 0
              or any(line.lstrip().startswith("error") for line in lowered.splitlines())
              or "timestep too small" in lowered
              or "aborted" in lowered)
    if failed:
        raise measure.MeasureError(f"ngspice run {name} failed, see {name}.log")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result.stdout, cpu
