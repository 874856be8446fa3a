"""The benches' output lines `name = value`: one reader for every bench that reads another's output."""

import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse(text):
    """{name: value string} of every `name = value` line of text (other lines are skipped); a name printed
    twice with different values raises ValueError (a bench's figure must be one figure)."""
    out = {}
    for ln in text.splitlines():
        m = LINE.match(ln)
        if not m:
            continue
        k, v = m.group(1), m.group(2)
        if k in out and out[k] != v:
            raise ValueError("%s printed twice: %s and %s" % (k, out[k], v))
        out[k] = v
    return out
