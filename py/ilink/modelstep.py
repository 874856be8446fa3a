"""One model bench run per corner and circuit in a sign-off run, shared by the benches that need it.

The model bench (benches/model.py: characterise the corner, build the model and the logic's bench, train, the
statistical eye) gives the corner's parameter file and the codes the training leaves. Three benches need it at a
corner: the model bench itself (its figures), the lane (the codes, the sampling phase and the parameter file) and
the offset bench (the CTLE code the training leaves, where it trims and reads the offsets). Each of them asks for
it here; the first to ask runs it, the others wait for its end and read the same folder: one characterisation and
one training a corner, not one a bench (nor one a mismatch sample of the offset bench).

- ``nominal_header(text)``: signoff's header without the mismatch: each `.lib` section named `..._mismatch` is
  taken without that suffix (the kit's corner sections: mos_ss_mismatch -> mos_ss), and the title line dropped.
  The model bench characterises the nominal circuit at the corner: an offset bench's sample header differs from
  the lane's header at the same corner by those suffixes, its title and its `.option seed` only.
- ``step_key(header_text, netlist_text, root, corner)``: the key of a step: a hash of the nominal header (without
  its `.option seed` line, which draws nothing without the mismatch sections), the netlist without its comment
  lines (signoff's title names the bench), the project's root (a fault's patched copy is another circuit) and
  the corner's name (the parameter file names it).
- ``steps_root(signoff_dir)``: the folder of the steps of this sign-off run: `model_steps` in the nearest folder
  above signoff_dir that holds signoff's `.signoff` mark (signoff empties that folder at each run, so no step
  outlives its run); None when there is none (a run outside signoff).
- ``shared(signoff_dir, header_path, netlist_path, root, environ, start)``: the step's folder, once its run
  has ended well. The first caller makes the folder (os.mkdir: one of the callers wins it), writes the nominal
  header and the netlist there, and runs start(folder, env) (the model bench in that folder, with SIGNOFF_DIR,
  SIGNOFF_HEADER and SIGNOFF_NETLIST set to it and its two files); the others wait, polling for its status file.
  Raises StepError when the run failed (its exit code and the end of its output), when the folder holds no
  status and the process that owns it has ended, or when there is no steps_root (the caller then runs the bench
  on its own). No clock of its own ends the wait: a step that never ends is ended by signoff's minutes.
- ``copy_outputs(step_dir, dest)``: the step's small outputs that the plots and the AMI's parameter script read
  from a bench's folder (params.txt, bathtub.txt, rx_train_trace.txt), copied into dest. Not model.out: the step's
  figures reach each bench through its own output (benches/model.py prints them), which its caller writes where it
  keeps it (the lane and the offset bench into dest/model.out, while the bench still runs: a copy there would be a
  second writer of the same file).
"""

import hashlib
import os
import re
import shutil
import time

MARK = ".signoff"
OUTPUTS = ("params.txt", "bathtub.txt", "rx_train_trace.txt")
POLL_S = 5.0


class StepError(RuntimeError):
    pass


_LIB = re.compile(r"^(\s*\.lib\s+\S+\s+)(\S+)_mismatch(\s*)$", re.IGNORECASE)
_SEED = re.compile(r"^\s*\.option\s+seed\s*=", re.IGNORECASE)


def nominal_header(text):
    out = []
    for ln in text.splitlines():
        if ln.lstrip().startswith("*"):
            continue
        m = _LIB.match(ln)
        out.append(m.group(1) + m.group(2) + m.group(3) if m else ln)
    return "\n".join(out) + "\n"


def step_key(header_text, netlist_text, root, corner):
    h = hashlib.sha256()
    for ln in nominal_header(header_text).splitlines():
        if not _SEED.match(ln):
            h.update(ln.rstrip().encode() + b"\n")
    h.update(b"--netlist--\n")
    for ln in netlist_text.splitlines():
        if not ln.lstrip().startswith("*"):
            h.update(ln.rstrip().encode() + b"\n")
    h.update(("--root-- %s\n--corner-- %s\n" % (os.path.realpath(root), corner)).encode())
    return h.hexdigest()[:20]


def steps_root(signoff_dir):
    d = os.path.realpath(signoff_dir)
    while True:
        if os.path.isfile(os.path.join(d, MARK)):
            return os.path.join(d, "model_steps")
        parent = os.path.dirname(d)
        if parent == d:
            return None
        d = parent


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _write(path, text):
    tmp = path + ".tmp%d" % os.getpid()
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def _status(d):
    p = os.path.join(d, "status")
    if not os.path.isfile(p):
        return None
    return open(p).read().strip()


def shared(signoff_dir, header_path, netlist_path, root, environ, start, log=None, poll_s=POLL_S):
    """See the module's docstring. start(folder, env) runs the model bench there and returns its exit code; its
    output goes to folder/model.out. Returns the step's folder."""
    sroot = steps_root(signoff_dir)
    if sroot is None:
        raise StepError("no sign-off run folder (%s) above %s" % (MARK, signoff_dir))
    for p, what in ((header_path, "header"), (netlist_path, "netlist")):
        if not p or not os.path.isfile(p):
            raise StepError("the %s %r is missing" % (what, p))
    htext = open(header_path).read()
    ntext = open(netlist_path).read()
    corner = environ.get("SIGNOFF_CORNER", "")
    d = os.path.join(sroot, "%s_%s" % (corner or "corner", step_key(htext, ntext, root, corner)))
    os.makedirs(sroot, exist_ok=True)
    try:
        os.mkdir(d)
        owner = True
    except FileExistsError:
        owner = False
    if owner:
        _write(os.path.join(d, "owner"), "%d %s\n" % (os.getpid(), signoff_dir))
        _write(os.path.join(d, "header.spice"), "* the nominal header of this corner (py/ilink/modelstep.py)\n"
               + nominal_header(htext))
        shutil.copyfile(netlist_path, os.path.join(d, "cells.spice"))
        env = dict(environ, SIGNOFF_DIR=d, SIGNOFF_HEADER=os.path.join(d, "header.spice"),
                   SIGNOFF_NETLIST=os.path.join(d, "cells.spice"))
        if log:
            log("model step %s: run here (for %s)" % (os.path.basename(d), signoff_dir))
        try:
            rc = start(d, env)
        except Exception as exc:          # the status is written whatever happened, so no caller waits on it
            _write(os.path.join(d, "status"), "failed: %s\n" % exc)
            raise
        _write(os.path.join(d, "status"), "ok\n" if rc == 0 else "failed: exit %d\n" % rc)
    else:
        if log:
            log("model step %s: run by another bench, waiting for it" % os.path.basename(d))
        t0 = time.time()
        while _status(d) is None:
            op = os.path.join(d, "owner")
            if os.path.isfile(op):
                try:
                    pid = int(open(op).read().split()[0])
                except (ValueError, IndexError):
                    pid = None
                if pid is not None and not _alive(pid) and _status(d) is None:
                    raise StepError("model step %s: its owner (pid %d) ended without a status" % (d, pid))
            time.sleep(poll_s)
        if log:
            log("model step %s: ready after %.0f s of waiting" % (os.path.basename(d), time.time() - t0))
    st = _status(d)
    if st != "ok":
        tail = ""
        mo = os.path.join(d, "model.out")
        if os.path.isfile(mo):
            tail = "\n".join(open(mo, errors="replace").read().splitlines()[-20:])
        raise StepError("model step %s %s%s" % (d, st, (":\n" + tail) if tail else ""))
    return d


def copy_outputs(step_dir, dest):
    os.makedirs(dest, exist_ok=True)
    for f in OUTPUTS:
        src = os.path.join(step_dir, f)
        if os.path.isfile(src) and os.path.realpath(src) != os.path.realpath(os.path.join(dest, f)):
            shutil.copyfile(src, os.path.join(dest, f))
