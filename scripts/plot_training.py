#!/usr/bin/env python3
"""Plot the training trace of the logic on the model: every code against time from idle exit.

usage: plot_training.py TRACE OUT.png LABEL
TRACE is the trace file that the model bench's rx_train writes (rx_train_trace.txt in the bench's run
folder: one line a word clock, `time_us phase c1rs c1cs c2rs c2cs os tap trime trimo trimx lvl`).
The figure comes from the model (the C++ model of the corner's parameter file, the logic in Verilator);
LABEL names the run (command, corner, commit) in the title. A trace with no rows, a row of the wrong
length or a value that is not a number stops the script with a message.
"""
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLS = ["time_us", "phase", "c1rs", "c1cs", "c2rs", "c2cs", "os", "tap", "trime", "trimo", "trimx", "lvl"]


def read(path):
    rows = []
    with open(path) as f:
        for n, ln in enumerate(f, 1):
            if ln.startswith("#") or not ln.strip():
                continue
            parts = ln.split()
            if len(parts) != len(COLS):
                raise ValueError("%s:%d: %d columns, not %d" % (path, n, len(parts), len(COLS)))
            rows.append([float(x) for x in parts])
    if not rows:
        raise ValueError("%s: no rows" % path)
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise ValueError("%s: a value is not finite" % path)
    return {c: a[:, i] for i, c in enumerate(COLS)}


def main():
    if len(sys.argv) != 4:
        print(__doc__)
        return 2
    tr = read(sys.argv[1])
    t = tr["time_us"]
    fig, ax = plt.subplots(3, 1, figsize=(7.5, 6.5), sharex=True)
    ax[0].plot(t, tr["c1rs"] + 8 * tr["c1cs"], label="ctle1 (rs + 8 cs)")
    ax[0].plot(t, tr["c2rs"] + 8 * tr["c2cs"], "--", label="ctle2 (rs + 8 cs)")
    ax[0].set_ylabel("CTLE code")
    ax[1].plot(t, tr["os"], label="os (7 bits)")
    for k in ("trime", "trimo", "trimx"):
        ax[1].plot(t, tr[k], label=k)
    ax[1].set_ylabel("offset codes")
    ax[2].plot(t, tr["tap"], label="tap")
    ax[2].plot(t, tr["lvl"], label="lvl")
    ax[2].set_ylabel("SS-LMS codes")
    ax[2].set_xlabel("time from idle exit (us)")
    for a in ax:
        a.grid(alpha=0.3)
        a.legend(fontsize=7, loc="upper right", ncol=2)
    ph = tr["phase"]
    for a in ax:
        for i in np.nonzero(np.diff(ph))[0]:
            a.axvline(t[i + 1], color="0.6", lw=0.6, ls=":")
    fig.suptitle("Training on the model (logic in Verilator around the C++ model)\n%s" % textwrap.fill(sys.argv[3], 110),
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
