#!/usr/bin/env python3
# ==============================================================================
# slice.py   Timed slice of the gain transient, extracted against schematic
# ==============================================================================
"""Time the 160 us slice of the gain transient at one corner on the cells as
signoff/vitora.toml lists them, and on the same configuration with some
cells' layout keys taken away, side by side.

    python3 scripts/slice.py --corner slow --schematic vitora_opamp vitora_swdrv
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "slice")
BENCH = '''
[[bench]]
name    = "slice"
command = "python3 benches/gain.py --slice {length}"
cell    = {cells}
minutes = 60
'''


def scratch_config(name, drop, length):
    """signoff/vitora.toml with a slice bench, less the layout keys of drop.

    A dropped level above the leaves (vitora_core) leaves the configuration
    whole, and the slice then takes the leaves from the netlist in its place.
    """
    with open(os.path.join(ROOT, "signoff", "vitora.toml")) as handle:
        text = handle.read()
    leaves = re.search(r'^\[library\]\ncells\s*=\s*(\[.*?\])$', text, re.M)
    if leaves is None:
        sys.exit("slice: signoff/vitora.toml has no [library] cells")
    for cell in drop:
        block = re.compile(rf'^\[\[cell\]\]\nname\s*=\s*"{cell}"\nlayout\s*=\s*"[^"]*"\n'
                           r'(schematic\s*=\s*"[^"]*"\n)?', re.M)
        text, count = block.subn("", text)
        if count != 1:
            sys.exit(f"slice: signoff/vitora.toml has no layout key of {cell} in the form "
                     "[[cell]], name, layout")
        if f'"{cell}"' in leaves.group(1):
            continue

        def without(match, cell=cell):
            names = [name for name in re.findall(r'"(\w+)"', match.group(2)) if name != cell]
            listed = "[" + ", ".join(f'"{name}"' for name in names) + "]" if names else None
            return match.group(1) + (listed or leaves.group(1))

        text = re.sub(r'^(cell\s*=\s*)(\[.*?\])$', without, text, flags=re.M)
    cells = re.search(r'^\[\[bench\]\]\nname\s*=\s*"gain"\n.*?^cell\s*=\s*(\[.*?\])$', text,
                      re.M | re.S)
    if cells is None:
        sys.exit("slice: signoff/vitora.toml has no gain bench with its cells")
    path = os.path.join(FOLDER, f"{name}.toml")
    with open(path, "w") as handle:
        handle.write(f'name = "{name}"\n' + text + BENCH.format(length=length,
                                                               cells=cells.group(1)))
    return os.path.relpath(path, ROOT)


def run(config, corner):
    log = os.path.join(FOLDER, os.path.basename(config) + f".{corner}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["signoff", "sim", config, "slice", "--corner", corner],
                                cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    cpu = re.findall(r"slice_cpu_s\s*=\s*([0-9.eE+-]+)", text)
    name = os.path.splitext(os.path.basename(config))[0]
    printed = os.path.join(ROOT, "build", "signoff", f"{name}.sim.slice", "spec", "slice", corner,
                           "command.log")
    source = []
    if os.path.isfile(printed):
        with open(printed) as handle:
            source = re.findall(r"^source: .*$", handle.read(), re.M)
    if result.returncode != 0 or not cpu:
        return None, f"failed, see {os.path.relpath(log, ROOT)}"
    return float(cpu[-1]), source[-1] if source else "no source line"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--length", default="160e-6")
    parser.add_argument("--schematic", nargs="+", required=True,
                        help="cells whose layout keys the reference run leaves out")
    args = parser.parse_args()
    os.makedirs(FOLDER, exist_ok=True)
    drawn = scratch_config("vitora_slice_drawn", [], args.length)
    reference = scratch_config("vitora_slice_reference", args.schematic, args.length)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda config: run(config, args.corner), (drawn, reference)))
    for label, (cpu, note) in zip(("with the layout keys", "without " + ", ".join(args.schematic)),
                                  results):
        print(f"{label}: {'%.0f s' % cpu if cpu is not None else 'no figure'}; {note}")
    if any(cpu is None for cpu, _ in results):
        return 1
    print(f"ratio {results[0][0] / results[1][0]:.2f} at {args.corner}, "
          f"slice of {args.length} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
