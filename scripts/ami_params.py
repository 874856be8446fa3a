#!/usr/bin/env python3
"""Write the AMI package's parameter files (ami/ilinkctlerx_CORNER.params) from a sign-off run.

usage: ami_params.py REPO COMMAND [--corners tt,ss_hot,ss_cold,ff_cold] [--out DIR]

REPO is the repository tree a sign-off ran in (for `.ci/run`, the clean clone), COMMAND the command that made
the run (e.g. ".ci/run"). For each corner the model bench's parameter file is copied unchanged from
REPO/build/signoff/ilinkctlerx/spec/lane/CORNER/model/params.txt (or .../spec/model/CORNER/params.txt), after
a header that names the run: its command, the corner, the commit REPO is at, and the codes the logic's
training found on the model at that corner (the code_* lines of the lane bench's command.log, or where the run has
no lane, of the model bench's own command.log beside its parameter file: both print the codes of the same training).
The file keeps the model's format (model/params.cpp reads `#` lines as comments; the leading ones are the
header). Refused, with a message and exit 1: REPO not a git tree, a tree with uncommitted changes to tracked
files, a corner with no parameter file, a file whose own `# commit:` or `corner =` is not REPO's commit or the
corner, a file whose trim lists (trim_v, trimo_v, trimx_v) are not 128 entries each (the slicers' trims are 7-bit
codes, 0..127, mid code 64; the AMI library refuses any other length), a corner with no (or a partial) set of
trained codes, a code wider than its bus (the trims 7 bits, os 7, tap and lvl 6, the CTLE's 3).
"""
import os
import re
import subprocess
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BUSES = ["c1rs", "c1cs", "c2rs", "c2cs", "os", "tap", "trime", "trimo", "trimx", "lvl"]
WIDTH = {"c1rs": 3, "c1cs": 3, "c2rs": 3, "c2cs": 3, "os": 7, "tap": 6, "trime": 7, "trimo": 7, "trimx": 7,
         "lvl": 6}
SPEC = os.path.join("build", "signoff", "ilinkctlerx", "spec")
# the slicers' trim transfers, one entry a 7-bit trim code
TRIM_LISTS = ("trim_v", "trimo_v", "trimx_v")
TRIM_CODES = 1 << WIDTH["trime"]


class Refused(RuntimeError):
    pass


def git(repo, *args):
    r = subprocess.run(["git", "-C", repo] + list(args), capture_output=True, text=True)
    if r.returncode != 0:
        raise Refused("%s: git %s failed: %s" % (repo, " ".join(args), r.stderr.strip()))
    return r.stdout.strip()


def commit_of(repo):
    sha = git(repo, "rev-parse", "HEAD")
    if git(repo, "status", "--porcelain", "--untracked-files=no"):
        raise Refused("%s: tracked files changed on top of %s: not a committed tree" % (repo, sha[:7]))
    return sha


def params_file(repo, corner):
    cands = [os.path.join(SPEC, "lane", corner, "model", "params.txt"),
             os.path.join(SPEC, "model", corner, "params.txt")]
    for rel in cands:
        if os.path.isfile(os.path.join(repo, rel)):
            return rel
    raise Refused("corner %s: no model bench parameter file (%s)" % (corner, " or ".join(cands)))


def codes_of(repo, corner, params_rel=None):
    """The trained codes at a corner: the first code_* line of each bus in the lane bench's command.log, else (no
    lane at that corner) in the model bench's command.log beside its parameter file params_rel."""
    cands = [os.path.join(SPEC, "lane", corner, "command.log")]
    if params_rel is not None and os.path.dirname(params_rel) == os.path.join(SPEC, "model", corner):
        cands.append(os.path.join(os.path.dirname(params_rel), "command.log"))
    rel = next((c for c in cands if os.path.isfile(os.path.join(repo, c))), None)
    if rel is None:
        raise Refused("corner %s: no command.log (%s) for the trained codes" % (corner, " or ".join(cands)))
    path = os.path.join(repo, rel)
    codes = {}
    with open(path) as f:
        for ln in f:
            m = re.match(r"^code_(\w+) = (\S+)\s*$", ln)
            if m and m.group(1) in WIDTH and m.group(1) not in codes:
                v = m.group(2)
                if not re.fullmatch(r"\d+", v) or int(v) >= 1 << WIDTH[m.group(1)]:
                    raise Refused("%s: code_%s = %s is not a %d-bit code" % (rel, m.group(1), v, WIDTH[m.group(1)]))
                codes[m.group(1)] = int(v)
    missing = [b for b in BUSES if b not in codes]
    if missing:
        raise Refused("%s: no code_%s line" % (rel, ", code_".join(missing)))
    return codes, rel


def check_source(text, rel, corner, sha):
    heads = re.findall(r"^# commit: *(\S+)", text, re.M)
    if not heads:
        raise Refused("%s: no '# commit:' line" % rel)
    if heads[0] != sha:
        raise Refused("%s: written at commit %s, but the tree is at %s" % (rel, heads[0][:12], sha[:12]))
    keys = re.findall(r"^corner *= *(\S+)", text, re.M)
    if keys != [corner]:
        raise Refused("%s: corner = %s, expected %s" % (rel, keys, corner))
    for key in TRIM_LISTS:
        vals = re.findall(r"^%s *= *(.*)$" % key, text, re.M)
        if len(vals) != 1:
            raise Refused("%s: %d '%s =' lines, expected one" % (rel, len(vals), key))
        n = len(vals[0].split("#", 1)[0].split())
        if n != TRIM_CODES:
            raise Refused("%s: %s holds %d values, expected %d (the trims are %d-bit codes)"
                          % (rel, key, n, TRIM_CODES, WIDTH["trime"]))


def header(corner, command, sha, rel, codes, codes_rel):
    c1 = codes["c1rs"] + 8 * codes["c1cs"]
    c2 = codes["c2rs"] + 8 * codes["c2cs"]
    return "\n".join([
        "# ilinkctlerx_rx AMI parameter file, corner %s, written by scripts/ami_params.py" % corner,
        "# run: %s (the model bench's parameter file %s of that run, copied unchanged below)" % (command, rel),
        "# corner: %s" % corner,
        "# commit: %s (committed tree)" % sha,
        "# trained codes at this corner (the logic's training on the model, %s): ctle1_code %d (c1rs %d c1cs %d), "
        "ctle2_code %d (c2rs %d c2cs %d), tap_code %d, os_code %d, trime_code %d, trimo_code %d (trimx %d, lvl %d)"
        % (codes_rel, c1, codes["c1rs"], codes["c1cs"], c2, codes["c2rs"], codes["c2cs"], codes["tap"],
           codes["os"], codes["trime"], codes["trimo"], codes["trimx"], codes["lvl"]),
        "# (AMI parameters ctle1_code, ctle2_code, tap_code, os_code, trime_code, trimo_code)",
        "#", ""])


def write(repo, command, corners, out):
    sha = commit_of(repo)
    files = []                                  # every corner checked before any file is written
    for corner in corners:
        rel = params_file(repo, corner)
        with open(os.path.join(repo, rel)) as f:
            text = f.read()
        check_source(text, rel, corner, sha)
        codes, codes_rel = codes_of(repo, corner, rel)
        files.append((os.path.join(out, "ilinkctlerx_%s.params" % corner),
                      header(corner, command, sha, rel, codes, codes_rel) + text, codes))
    for dst, text, _ in files:
        with open(dst, "w") as f:
            f.write(text)
    return sha, [(dst, codes) for dst, _, codes in files]


def main(argv):
    args, corners, out = [], CORNERS, "ami"
    i = 0
    while i < len(argv):
        if argv[i] in ("--corners", "--out") and i + 1 < len(argv):
            if argv[i] == "--corners":
                corners = argv[i + 1].split(",")
            else:
                out = argv[i + 1]
            i += 2
            continue
        args.append(argv[i])
        i += 1
    if len(args) != 2 or not args[1].strip():
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    bad = [c for c in corners if c not in CORNERS]
    if bad or not corners:
        print("ami_params.py: unknown corner %s (of %s)" % (bad, ", ".join(CORNERS)), file=sys.stderr)
        return 2
    try:
        sha, written = write(args[0], args[1], corners, out)
    except (Refused, OSError) as e:
        print("ami_params.py: %s" % e, file=sys.stderr)
        return 1
    for dst, codes in written:
        print("%s: commit %s, codes %s" % (dst, sha[:12], " ".join("%s %d" % (b, codes[b]) for b in BUSES)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
