"""Running ngspice for the characterisation and checking every run.

``run(rundir, name, text, outputs)`` writes the deck ``name.sp`` in ``rundir`` (with a .spiceinit
that sets one thread and loads the kit's OSDI models), runs ``ngspice -b`` there (stopping it at the first
failed operating point, STOP, or at a line that its ``stop_also`` pattern matches), and raises ``RunError`` when the run failed: a non-zero exit, an error line in the log, a time step that
collapsed (unless ``end_s`` is given and the step collapsed at the run's end, ``end_s``), a deck line reporting ``FAIL`` (the decks print one when a measurement failed: ngspice's
meas keeps an old value), or a missing or empty output file. It returns the log's text. No clock of its own ends a
run: a deck is bounded by what it counts (its simulated time, its points and ngspice's iteration limits).

At most ``jobs()`` ngspice runs go at once (``set_jobs(n)``; 1 unless set): the characterisation runs its
independent decks from threads, each ngspice run holding one slot while it runs; a run waiting for a slot
goes before the others when its thread's priority number (``set_priority``) is lower. ``CPU[name]`` holds each
run's CPU seconds (user + system, from the kernel's accounting of the ngspice process).

``results(log, key)`` reads the lines ``R <key> <index> <value> ...`` a deck printed, as a dict
index -> list of floats; ``need(res, n, key)`` checks that indices 0..n-1 are all there.
"""

import heapq
import os
import re
import subprocess
import threading
import time

import numpy as np


class RunError(RuntimeError):
    pass


class _Slots:
    """n slots for ngspice runs; a waiting run of a lower priority number goes first (then first come)."""

    def __init__(self, n):
        self.free = n
        self.cv = threading.Condition()
        self.waiting = []
        self.seq = 0

    def acquire(self, prio):
        with self.cv:
            self.seq += 1
            me = (prio, self.seq)
            heapq.heappush(self.waiting, me)
            while not (self.free > 0 and self.waiting[0] == me):
                self.cv.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.cv.notify_all()

    def release(self):
        with self.cv:
            self.free += 1
            self.cv.notify_all()


_JOBS = [1]
_SLOTS = [_Slots(1)]
_LOCAL = threading.local()
CPU = {}


def set_jobs(n):
    """At most n ngspice runs at once (n >= 1)."""
    n = int(n)
    if n < 1:
        raise ValueError("jobs: at least one ngspice run at a time")
    _JOBS[0] = n
    _SLOTS[0] = _Slots(n)


def jobs():
    return _JOBS[0]


def set_priority(p):
    """The priority of this thread's ngspice runs when they wait for a slot (lower goes first; default 0)."""
    _LOCAL.prio = p


def priority():
    return getattr(_LOCAL, "prio", 0)


# a line of the log after which the run is stopped: its operating point failed, and the control section would go on
# to every later analysis, each failing again (seen at ss_hot: seven failed operating points of the noise deck, 8 min)
STOP = re.compile(r"operating point could not be simulated", re.I)


def _ngspice(cmd, cwd, log, log_path=None, stop=STOP):
    """Run cmd; returns (exit code, CPU seconds of the process, the stopping line or None). With log_path, the log is
    read while the run goes and the run is stopped at the first line that STOP matches. No clock ends a run: each
    deck is bounded by what it counts (its simulated time and ngspice's own iteration and step limits), and the
    sign-off tool's minutes are the only clock."""
    p = subprocess.Popen(cmd, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    stopped = []
    done = threading.Event()

    def watch():
        pos = 0
        while not done.wait(0.5):
            try:
                with open(log_path, "rb") as f:
                    f.seek(pos)
                    chunk = f.read()
            except OSError:
                continue
            nl = chunk.rfind(b"\n")
            if nl < 0:
                continue
            for ln in chunk[:nl].decode("utf-8", errors="replace").splitlines():
                if stop.search(ln):
                    stopped.append(ln.strip())
                    p.kill()
                    return
            pos += nl + 1
    watcher = threading.Thread(target=watch) if log_path else None
    if watcher:
        watcher.start()
    try:
        _, status, ru = os.wait4(p.pid, 0)
    finally:
        done.set()
        if watcher:
            watcher.join()
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime, (stopped[0] if stopped else None)


def spiceinit(rundir, pdk_root):
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for osdi in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            f.write("osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s.osdi\n" % (pdk_root, osdi))


BAD = re.compile(r"^(error|.*timestep too small|.*aborted|.*no convergence"
                 r"|.*could not find|.*unknown subckt|.*fatal|.*doanalyses)", re.I)


_END_COLLAPSE = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)


def end_collapse_only(bad, end_s):
    """True when every bad line is a time step that collapsed at the run's very end (within 1 ps of end_s):
    the waveform is complete; ngspice's last step to its stop time shrank to nothing."""
    if end_s is None or not bad:
        return False
    collapses = [ln for ln in bad if _END_COLLAPSE.search(ln)]
    if not collapses:
        return False
    for ln in bad:
        if ln.strip().lower() == "tran simulation(s) aborted":
            continue
        m = _END_COLLAPSE.search(ln)
        if not m:
            return False
        try:
            t = float(m.group(1))
        except ValueError:
            return False
        if abs(t - end_s) > 1e-12:
            return False
    return True


def stop_at(extra):
    """The stopping pattern of a run: STOP, or a line that extra (a pattern) matches."""
    return re.compile("(?:%s)|(?:%s)" % (STOP.pattern, extra.pattern), re.I)


def run(rundir, name, text, outputs=(), end_s=None, stop_also=None):
    deck = os.path.join(rundir, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    for o in outputs:
        p = os.path.join(rundir, o)
        if os.path.exists(p):
            os.remove(p)
    slots = _SLOTS[0]
    slots.acquire(priority())
    try:
        t0 = time.time()
        with open(os.path.join(rundir, name + ".log"), "w") as log:
            rc, cpu, stop = _ngspice(["ngspice", "-b", name + ".sp"], rundir, log, os.path.join(rundir, name + ".log"),
                                     STOP if stop_also is None else stop_at(stop_also))
        wall = time.time() - t0
    finally:
        slots.release()
    CPU[name] = cpu
    txt = open(os.path.join(rundir, name + ".log"), errors="replace").read()
    tail = "\n".join(txt.splitlines()[-25:])
    if stop is not None:
        raise RunError("%s: ngspice reported: %s (the run stopped there)" % (name, stop))
    if rc != 0:
        raise RunError("%s: ngspice exited %d:\n%s" % (name, rc, tail))
    bad = [ln for ln in txt.splitlines() if BAD.match(ln.strip())]
    if bad and end_collapse_only(bad, end_s):
        bad = []
    if bad:
        raise RunError("%s: ngspice reported: %s" % (name, "; ".join(bad[:5])))
    fails = [ln for ln in txt.splitlines() if ln.startswith("FAIL")]
    if fails:
        raise RunError("%s: the deck reported: %s" % (name, "; ".join(fails[:5])))
    if "DONE" not in txt.split():
        raise RunError("%s: the deck did not reach its end (no DONE line):\n%s" % (name, tail))
    for o in outputs:
        p = os.path.join(rundir, o)
        if not os.path.isfile(p) or os.path.getsize(p) == 0:
            raise RunError("%s: output %s is missing or empty" % (name, o))
    return txt, wall


def results(log, key):
    out = {}
    for ln in log.splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0] == "R" and f[1] == key:
            try:
                idx = int(float(f[2]))
                vals = [float(x) for x in f[3:]]
            except ValueError:
                raise RunError("garbled result line: %r" % ln) from None
            if not all(np.isfinite(vals)):
                raise RunError("non-finite result: %r" % ln)
            out[idx] = vals
    return out


def need(res, n, key):
    missing = [i for i in range(n) if i not in res]
    if missing:
        raise RunError("results %s: %d of %d missing (first %s)" % (key, len(missing), n, missing[:5]))
    return [res[i] for i in range(n)]


def read_table(path, ncol, min_rows=2):
    """A wrdata table (single scale, no header) with exactly ncol columns; raises otherwise."""
    if not os.path.isfile(path):
        raise RunError("no table %s" % path)
    rows = []
    for ln in open(path):
        if not ln.strip():
            continue
        f = ln.split()
        if len(f) != ncol:
            raise RunError("%s: %d columns, expected %d" % (path, len(f), ncol))
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            raise RunError("%s: not a number in %r" % (path, ln)) from None
    a = np.array(rows)
    if a.shape[0] < min_rows or not np.all(np.isfinite(a)):
        raise RunError("%s: %d rows or a non-finite value" % (path, a.shape[0]))
    return a
