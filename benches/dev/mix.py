#!/usr/bin/env python3
"""Development only: a netlist of the leaf blocks, each either behavioural or transistors.

usage: mix.py OUT.sp [BLOCK ...]
Every leaf block named on the command line is taken from blocks/BLOCK.sp (transistors); every
other leaf comes from benches/dev/behavioural.sp. The lane script runs it with the corner's
header in place of $SIGNOFF_NETLIST (benches/dev/README.md), to swap the blocks in one at a time.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LEAVES = ["rx_term", "ctle1", "ctle2", "ugbuf", "os_dac", "dfe_sum", "tap_dac", "slicer", "trim_dac",
          "lvl_dac", "cml_latch", "cml2cmos", "cmos_demux4", "cmos_div4", "bias"]


def main():
    out, real = sys.argv[1], sys.argv[2:]
    for b in real:
        if b not in LEAVES:
            sys.exit("not a leaf block: %s" % b)
    beh = open(os.path.join(ROOT, "benches/dev/behavioural.sp")).read()
    parts = ["* development netlist: transistors for %s, behavioural for the rest" % (", ".join(real) or "none"),
             ".include %s/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
             % os.environ["PDK_ROOT"]]
    parts += [l for l in beh.splitlines() if l.startswith(".model")]
    for b in LEAVES:
        if b in real:
            parts.append(open(os.path.join(ROOT, "blocks", b + ".sp")).read())
        else:
            m = re.search(r"^\.subckt %s .*?^\.ends %s$" % (b, b), beh, re.S | re.M)
            if not m:
                sys.exit("no behavioural %s" % b)
            parts.append(m.group(0))
    open(out, "w").write("\n".join(parts) + "\n")


if __name__ == "__main__":
    main()
