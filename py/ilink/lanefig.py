"""Combining the lane's segments into its figures.

The lane bench runs its PRBS in several segments at once (benches/lane.py). ``combine`` adds up the
errors and bits, takes the WORST eye height and width of each summer over the segments (the smallest),
and the worst agreement of the error slicer with the even summer (e_agree, the smallest; e_errors and
e_checked add up), with which segment gave each, in "worst_segment" (for the plot of the printed eye), and the mean
energy and currents (the segments' windows are equally long). It raises on an empty list,
on a missing figure or one that is not a finite number, and on segments whose latencies differ by more than half a bit (each segment is the
same lane: a different latency means a broken alignment).
"""

import math

KEYS = ("errors", "bits", "latency_bits", "eye_height_even", "eye_height_odd", "eye_width_even",
        "eye_width_odd", "energy", "ivcc_ma", "ivddl_ma")
E_KEYS = ("e_agree", "e_errors", "e_checked")
# A segment whose error check could not judge (too few clear decisions) carries "e_unjudged" (its reason, a
# non-empty string) in place of E_KEYS: the combined figures then hold "e_unjudged" (which segments, why) and
# no agreement, so no e_agree_pct is printed (lanemeas.figure_lines) and the row has no value.


def combine(results):
    if not results:
        raise ValueError("no segment results")
    for r in results:
        unj = r.get("e_unjudged")
        if unj is not None and not (isinstance(unj, str) and unj):
            raise ValueError("segment result's e_unjudged must be a reason")
        missing = [k for k in KEYS + (() if unj else E_KEYS) if k not in r]
        if missing:
            raise ValueError("segment result lacks %s" % ", ".join(missing))
        bad = [k for k in KEYS + (() if unj else E_KEYS) if not math.isfinite(float(r[k]))]
        if bad:
            raise ValueError("segment result has no number for %s" % ", ".join(bad))
    lats = [r["latency_bits"] for r in results]
    if max(lats) - min(lats) > 0.5:
        raise ValueError("segments disagree on the latency: %s" % lats)
    n = len(results)
    out = {
        "errors": sum(int(r["errors"]) for r in results),
        "bits": sum(int(r["bits"]) for r in results),
        "latency_bits": lats[0],
    }
    out["worst_segment"] = {}
    for k in ("eye_height_even", "eye_height_odd", "eye_width_even", "eye_width_odd"):
        worst = min(range(n), key=lambda i: results[i][k])
        out[k] = results[worst][k]
        out["worst_segment"][k] = worst
    unjudged = ["segment %d: %s" % (i, r["e_unjudged"]) for i, r in enumerate(results) if r.get("e_unjudged")]
    if unjudged:
        out["e_unjudged"] = "; ".join(unjudged)
    else:
        worst = min(range(n), key=lambda i: results[i]["e_agree"])
        out["e_agree"] = results[worst]["e_agree"]
        out["worst_segment"]["e_agree"] = worst
        # the error slicer's decisions: judged and disagreeing ones add up (the agreement printed is the worse
        # segment's)
        out["e_errors"] = sum(int(r["e_errors"]) for r in results)
        out["e_checked"] = sum(int(r["e_checked"]) for r in results)
    for k in ("energy", "ivcc_ma", "ivddl_ma"):
        out[k] = sum(r[k] for r in results) / n
    return out
