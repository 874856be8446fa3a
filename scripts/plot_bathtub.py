#!/usr/bin/env python3
"""Plot the bathtub of the model's statistical eye: the error rate against the sampling phase, both paths.

usage: plot_bathtub.py TUB OUT.png LABEL
TUB is the file that `rx_stateye PARAMS ... --bathtub TUB` writes (the model bench writes bathtub.txt in
its run folder): its first comment line states the corner, the aggressor's worst alignment and the noise
and jitter assumed, then `phase_ui ber_even ber_odd` rows. The rates are estimates of the model, not
simulated bit counts. LABEL names the run (command, corner, commit). A file with no rows, a row of the
wrong length or a rate outside (0, 1] stops the script with a message.
"""
import os
import re
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(path):
    head, rows = [], []
    with open(path) as f:
        for n, ln in enumerate(f, 1):
            if ln.startswith("#"):
                head.append(ln[1:].strip())
                continue
            if not ln.strip():
                continue
            parts = ln.split()
            if len(parts) != 3:
                raise ValueError("%s:%d: %d columns, not 3" % (path, n, len(parts)))
            rows.append([float(x) for x in parts])
    if not rows:
        raise ValueError("%s: no rows" % path)
    a = np.array(rows)
    if not np.all(np.isfinite(a)) or np.any(a[:, 1:] <= 0) or np.any(a[:, 1:] > 1):
        raise ValueError("%s: a rate is not in (0, 1]" % path)
    return head, a


def main():
    if len(sys.argv) != 4:
        print(__doc__)
        return 2
    head, a = read(sys.argv[1])
    fig, ax = plt.subplots(figsize=(7, 4.2))
    ax.semilogy(a[:, 0], a[:, 1], label="even path")
    ax.semilogy(a[:, 0], a[:, 2], "--", label="odd path")
    ax.axhline(1e-12, color="r", lw=0.8, label="1e-12")
    ax.set_ylim(1e-18, 1)
    ax.set_xlabel("sampling phase from the main cursor (UI)")
    ax.set_ylabel("estimated error rate (model)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    # the header names the parameter file by the path it had in its run: keep its file name only
    sub = re.sub(r"(/[^\s,]+)", lambda m: os.path.basename(m.group(1)), head[0]) if head else ""
    sub = textwrap.fill(sub, 110)
    fig.suptitle("Bathtub of the model's statistical eye\n%s\n%s" % (sub, textwrap.fill(sys.argv[3], 110)),
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
