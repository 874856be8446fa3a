"""The model bench's reading of rx_train's figures and its command line for rx_stateye (benches/model.py).

- ``number(figs, key, who)``: a figure of a tool's ``name = value`` lines as a float; a missing figure, or one
  that is not a plain number, raises ``BenchError``.
- ``training(figs)``: rx_train's status, its codes (each checked against its bus's width) and its times. A
  training that ended in ``status = done`` gives ``train_us``; one that ended in ``fail`` gives none (the row's
  figure is then missing, so it fails), and ``train_fail_at_us`` and ``train_limit_us`` instead.
- ``training_lines(tr)``: what the bench prints for it, in order.
- ``stateye_args(codes)``: rx_stateye's code options; a CTLE stage's code is rs + 8 * cs (the parameter file's
  lists are indexed so: the characterisation's ac deck sets rs = code mod 8, cs = code div 8).
- ``chain_delay(figs, codes, params)``: rx_stateye's chain_delay_ps, checked: counted (the characterisation's
  parameter file gives the chain's excess delays, py/ilink/chaindelay.py), a number, and the sum of the file's
  four delays at the codes (chaindelay.model_delay) within 0.01 ps. The model's pulse carries that delay, so
  sample_phase_ps (the lane's clocks, the AMI's GetWave) is the transistors' phase: one phase for all three.
"""

import re

NUM = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
BUSES = ["c1rs", "c1cs", "c2rs", "c2cs", "os", "tap", "trime", "trimo", "trimx", "lvl"]
WIDTH = {"c1rs": 3, "c1cs": 3, "c2rs": 3, "c2cs": 3, "os": 7, "tap": 6, "trime": 6, "trimo": 6, "trimx": 6,
         "lvl": 6}


class BenchError(RuntimeError):
    pass


def number(figs, key, who):
    v = figs.get(key)
    if v is None:
        raise BenchError("%s printed no '%s = ...'" % (who, key))
    if not isinstance(v, str) or not NUM.match(v.strip()):
        raise BenchError("%s printed %s = %r, not a number" % (who, key, v))
    return float(v)


def training(figs):
    """{status, done, codes, train_us (None unless done), fail_at_us (None when done), limit_us, fail_phase}."""
    status = figs.get("status")
    if status not in ("done", "fail"):
        raise BenchError("rx_train printed no status = done|fail (got %r)" % status)
    t_us = number(figs, "train_us", "rx_train")
    limit_us = number(figs, "train_limit_us", "rx_train")
    if not (t_us >= 0 and limit_us > 0):
        raise BenchError("rx_train: train_us %r and train_limit_us %r must be >= 0 and > 0" % (t_us, limit_us))
    codes = {}
    for bus in BUSES:
        v = number(figs, "code_%s" % bus, "rx_train")
        if not v.is_integer() or not 0 <= v < (1 << WIDTH[bus]):
            raise BenchError("rx_train: code_%s = %s is not a %d-bit code" % (bus, v, WIDTH[bus]))
        codes[bus] = int(v)
    done = status == "done"
    return {"status": status, "done": done, "codes": codes, "train_us": t_us if done else None,
            "fail_at_us": None if done else t_us, "limit_us": limit_us, "fail_phase": figs.get("fail_phase", "?")}


def training_lines(tr):
    """The bench's lines for a training: train_us only when it ended in done."""
    out = []
    if tr["done"]:
        out.append("train_us = %.4f" % tr["train_us"])
    else:
        out.append("# the training ended in status fail in phase %s at %.3f us (rx_train's run is %.3f us): the "
                   "offset loop and the tap's LMS never both finished, so there is no time to done and no "
                   "train_us" % (tr["fail_phase"], tr["fail_at_us"], tr["limit_us"]))
        out.append("train_fail_at_us = %.4f" % tr["fail_at_us"])
        out.append("train_limit_us = %.4f" % tr["limit_us"])
    out.append("train_done = %d" % (1 if tr["done"] else 0))
    for bus in BUSES:
        out.append("code_%s = %d" % (bus, tr["codes"][bus]))
    return out


def stateye_args(codes):
    """rx_stateye's options for the codes found: --c1 and --c2 (rs + 8 cs of each stage), then each DAC's code."""
    for bus in BUSES:
        if bus not in codes:
            raise BenchError("stateye: no code for %s" % bus)
    args = ["--c1", str(codes["c1rs"] + 8 * codes["c1cs"]), "--c2", str(codes["c2rs"] + 8 * codes["c2cs"])]
    for bus in ("tap", "lvl", "os", "trime", "trimo", "trimx"):
        args += ["--%s" % bus, str(codes[bus])]
    return args


def chain_delay(figs, codes, params):
    """The chain's excess delay (ps) that rx_stateye counted at the codes found; raises BenchError when it counted
    none (chain_delay_counted not 1: the parameter file has no delays, so the phase would be the fits' alone), when
    the figure is missing or not a number, or when it is not the parameter file's sum at these codes."""
    from . import chaindelay
    counted = number(figs, "chain_delay_counted", "rx_stateye")
    if counted != 1:
        raise BenchError("rx_stateye counted no chain delay (chain_delay_counted = %s): the parameter file gives none, "
                         "so its sampling phase would lack the stages' excess delay" % figs.get("chain_delay_counted"))
    d_ps = number(figs, "chain_delay_ps", "rx_stateye")
    for bus in ("c1rs", "c1cs", "c2rs", "c2cs"):
        if bus not in codes:
            raise BenchError("chain delay: no code for %s" % bus)
    try:
        want = chaindelay.model_delay(params, codes["c1rs"] + 8 * codes["c1cs"], codes["c2rs"] + 8 * codes["c2cs"])
    except ValueError as exc:
        raise BenchError("chain delay: %s" % exc) from None
    if abs(d_ps - want * 1e12) > 0.01:
        raise BenchError("rx_stateye's chain_delay_ps %.3f is not the parameter file's %.3f ps at these codes"
                         % (d_ps, want * 1e12))
    return d_ps
