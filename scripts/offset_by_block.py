#!/usr/bin/env python3
"""Where a sample's offset comes from: the offset bench (benches/offset.sh) on one of signoff's mismatch samples
with the kit's mismatch left on in some blocks only.

    scripts/offset_by_block.py SAMPLE_DIR OUT_DIR BLOCK[,BLOCK...]

A BLOCK is a subcircuit's name (all its kit instances keep their mismatch) or NAME/PREFIX (only its instances whose
names begin with PREFIX, e.g. slicer/xqi_ for the master's input pair of every slicer instance).

SAMPLE_DIR is a sample's folder of a signoff run of the offset bench (its header.spice and cells.spice: the
corner, the seed and the leaf blocks' netlist). OUT_DIR gets a copy of the header and a netlist in which every kit
device instance (npn13G2, the resistors, the MOS and MIM capacitors) outside the named blocks' subcircuits carries
mm_ok=0, the kit's switch that sets its mismatch to none; the named blocks keep their mismatch, drawn from the
sample's seed (whether it is the very draw of the whole sample, which depends on the order in which ngspice draws
for the instances that no longer vary, is not checked: read it as a draw of those blocks' mismatch). Then
benches/offset.sh runs there, as
signoff runs it, and its figures go to OUT_DIR/offset.out. BLOCK "none" leaves no mismatch anywhere (the slicers'
offsets without mismatch). An analysis tool for the design notes, not a sign-off bench; it exits non-zero when the
bench fails or a named block is not in the netlist.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = {"npn13g2", "npn13g2l", "npn13g2v", "rppd", "rsil", "rhigh", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos",
       "sg13_hv_pmos", "cap_cmim"}


def parse_keep(spec):
    """{subcircuit: None (all its instances) or a set of instance-name prefixes} from BLOCK[,BLOCK...]"""
    keep = {}
    for b in (w.strip().lower() for w in spec.split(",")):
        if not b:
            continue
        sub, _, pre = b.partition("/")
        if pre:
            if keep.get(sub, set()) is not None:
                keep.setdefault(sub, set()).add(pre)
        else:
            keep[sub] = None
    return keep


def confine(text, keep):
    """The netlist with mm_ok=0 on every kit instance outside keep (subcircuit names, or a parse_keep dict);
    returns (text, counts)."""
    if not isinstance(keep, dict):
        keep = {b: None for b in keep}
    out, sub, seen, counts = [], None, set(), {"kept": 0, "off": 0}
    lines = text.split("\n")
    i = 0
    while i < len(lines):
        ln = lines[i]
        f = ln.split()
        if f and f[0].lower() == ".subckt":
            sub = f[1].lower()
            seen.add(sub)
        elif f and f[0].lower() == ".ends":
            sub = None
        if f and f[0][:1].lower() == "x":
            # the instance with its continuation lines
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                j += 1
            words = " ".join([ln] + [l[1:] for l in lines[i + 1:j]]).split()
            model = next((w for w in words[1:] if "=" not in w and w.lower() in KIT), None)
            out.extend(lines[i:j])
            if model is not None:
                pre = keep.get(sub, ())
                if sub in keep and (pre is None or any(f[0].lower().startswith(p) for p in pre)):
                    counts["kept"] += 1
                else:
                    out.append("+ mm_ok=0")
                    counts["off"] += 1
            i = j
            continue
        out.append(ln)
        i += 1
    missing = sorted(b for b in keep if b not in seen)
    if missing:
        raise ValueError("no subcircuit %s in the netlist" % ", ".join(missing))
    return "\n".join(out), counts


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    src, dst, blocks = argv[1], argv[2], argv[3]
    keep = {} if blocks == "none" else parse_keep(blocks)
    for name in ("header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(src, name)):
            sys.exit("offset_by_block: no %s in %s" % (name, src))
    os.makedirs(dst, exist_ok=True)
    shutil.copy(os.path.join(src, "header.spice"), os.path.join(dst, "header.spice"))
    text, counts = confine(open(os.path.join(src, "cells.spice")).read(), keep)
    if blocks != "none" and counts["kept"] == 0:
        sys.exit("offset_by_block: the blocks %s hold no kit device" % blocks)
    open(os.path.join(dst, "cells.spice"), "w").write(text)
    env = dict(os.environ, SIGNOFF_DIR=os.path.abspath(dst), SIGNOFF_HEADER=os.path.abspath(os.path.join(dst, "header.spice")),
               SIGNOFF_NETLIST=os.path.abspath(os.path.join(dst, "cells.spice")))
    with open(os.path.join(dst, "offset.out"), "w") as out, open(os.path.join(dst, "offset.err"), "w") as err:
        out.write("# mismatch kept in: %s (%d kit instances; %d without)\n" % (blocks, counts["kept"], counts["off"]))
        out.flush()
        r = subprocess.run(["bash", "benches/offset.sh"], cwd=ROOT, env=env, stdout=out, stderr=err)
    if r.returncode != 0:
        sys.exit("offset_by_block: the bench failed (%s)" % os.path.join(dst, "offset.err"))


if __name__ == "__main__":
    main(sys.argv)
