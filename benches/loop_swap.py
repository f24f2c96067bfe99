#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_swap.py  behavioural loop with blocks in transistors
# ------------------------------------------------------------------------------
"""The behavioural loop with some blocks swapped for their transistor netlists.

    python3 benches/loop_swap.py OUTDIR [CORNER] BLOCK [BLOCK ...]

Builds a deck from benches/loop_behav.sp in which each named block's behavioural file is replaced
by its leaf netlist (build/xschem/BLOCK.spice; `vco` stands for ring, conv and pbuf_drv through
spice/vco.spice), loads the kit's models at the corner (default tt) and its standard cells, and
runs it with ngspice in OUTDIR. It prints the deck's figures (locked, lock_us, ...) and the run
time. This is the bring-up path of the loop (swap one block at a time); the sign-off bench of the
whole transistor loop is `lock` (benches/run.py).
"""
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
VCO_LEAVES = ("ring", "conv", "pbuf_drv")


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    out = os.path.abspath(sys.argv[1])
    args = sys.argv[2:]
    corner = "tt"
    if args[0] in ("tt", "ss", "ff", "sf", "fs"):
        corner = args.pop(0)
    blocks = set(args)
    os.makedirs(out, exist_ok=True)
    deck = open(os.path.join(ROOT, "benches", "loop_behav.sp")).read()

    def swap(m):
        name = m.group(1)
        if name == "kit_cells":
            return "* kit cells: the kit's own, included above"
        if name == "vco" and "vco" in blocks:
            inc = [os.path.join(ROOT, "build", "xschem", l + ".spice") for l in VCO_LEAVES]
            inc.append(os.path.join(ROOT, "spice", "vco.spice"))
            return "\n".join(f".include {p}" for p in inc)
        if name in VCO_LEAVES and "vco" in blocks:
            return f"* {name}: transistors through spice/vco.spice"
        if name in blocks:
            return f".include {os.path.join(ROOT, 'build', 'xschem', name + '.spice')}"
        return f".include {os.path.join(ROOT, 'behav', name + '.spice')}"

    deck = re.sub(r"^\.include \.\./behav/(\w+)\.spice$", swap, deck, flags=re.M)
    deck = deck.replace(".include ../spice/", f".include {ROOT}/spice/")
    lines = deck.split("\n")
    lib = [f".lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
           f".include {PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    deck = "\n".join([lines[0]] + lib + lines[1:])
    path = os.path.join(out, "loop_swap.sp")
    open(path, "w").write(deck)
    t0 = time.time()
    with open(os.path.join(out, "loop_swap.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", path], cwd=out, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(out, "loop_swap.log")).read()
    figs = re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, flags=re.M)
    print(f"swapped: {' '.join(sorted(blocks))}; corner {corner}; exit {rc}; "
          f"{time.time() - t0:.0f} s")
    for k, v in figs:
        print(f"  {k} {v}")
    bad = [l for l in text.splitlines() if re.search(r"error|aborted|too small|singular", l, re.I)]
    if rc or bad or not figs:
        print("  failed:", bad[:5])
        sys.exit(1)


if __name__ == "__main__":
    main()
