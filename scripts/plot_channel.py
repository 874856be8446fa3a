#!/usr/bin/env python3
"""Plot the channel model's Sdd21 and far-end crosstalk, 10 MHz to 20 GHz.

Runs an ngspice AC analysis of channel/stripline.sp between 100 ohm
differential ports (ilink.channel.run_ac, the same terminations as the bench
benches/channel.sp) and writes docs/plots/channel_loss.png with the 5 GHz
figures marked.

    PYTHONPATH=py python scripts/plot_channel.py [--workdir DIR] [--out PNG]

DIR holds the ngspice deck and its wrdata output (a new temporary folder if
not given).
"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ilink import channel as ch  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "plots", "channel_loss.png"))
    args = ap.parse_args()

    sub = os.path.join(ROOT, "channel", "stripline.sp")
    fig, ac = ch.figures(sub, workdir=args.workdir)
    f = ac["f"]
    db = {k: 20 * np.log10(np.abs(ac[k])) for k in ("sdd21", "fext", "next", "sdd11")}

    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    plt.figure(figsize=(7.0, 4.4), dpi=100)
    plt.semilogx(f, db["sdd21"], color="C0", label="Sdd21, victim through")
    plt.semilogx(f, db["fext"], color="C3", label="FEXT, aggressor near to victim far")
    plt.semilogx(f, db["next"], color="C1", lw=0.8, ls="--", label="NEXT, aggressor near to victim near")
    plt.semilogx(f, db["sdd11"], color="C2", lw=0.8, ls=":", label="Sdd11, victim")
    il, fx = fig["loss_5g_db"], fig["fext_5g_db"]
    plt.plot([5e9], [-il], "o", color="C0")
    plt.plot([5e9], [fx], "o", color="C3")
    plt.annotate("%.2f dB at 5 GHz" % -il, (5e9, -il), (8e7, -14), color="C0",
                 arrowprops=dict(arrowstyle="-", color="C0", lw=0.6))
    plt.annotate("%.2f dB at 5 GHz" % fx, (5e9, fx), (8e7, -24), color="C3",
                 arrowprops=dict(arrowstyle="-", color="C3", lw=0.6))
    plt.axvline(5e9, color="0.6", lw=0.6)
    plt.xlim(1e7, 2e10)
    plt.ylim(-70, 2)
    plt.grid(True, which="both", lw=0.3)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("dB (100 ohm differential ports)")
    plt.title("Channel model channel/stripline.sp, ngspice AC\n"
              "made by scripts/plot_channel.py", fontsize=10)
    plt.legend(loc="lower left", fontsize=8)
    plt.tight_layout()
    plt.savefig(args.out)
    for k, v in fig.items():
        print("%s = %.4f" % (k, v))
    print("wrote %s (%d bytes)" % (args.out, os.path.getsize(args.out)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
