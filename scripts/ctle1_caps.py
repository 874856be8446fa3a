"""Each net's extracted wiring capacitance in the drawn ctle1, beside the schematic's old wire-load estimates.

Reads the flat netlist that signoff extracts from build/layout/ctle1.gds (build/extracted/ctle1.spice from
`signoff extract signoff/ctle1.toml ctle1`, or the pex netlist build/signoff/ctle1/netlists/ctle1.spice) and
prints a Markdown table for the datasheet: for every net, the sum of the wiring capacitors (C elements)
that touch it, to the other nets and to vss (the block's ground), in fF, with the estimates that
blocks/ctle1.sp held before the drawing (10 fF on out_p and out_n, 4 fF on ep and en). Device
capacitance (the MIMs, the junctions in the kit's models) is not wiring and is not counted. A net that no
device line names (Magic's pieces for the resistor bodies, tied off by signoff) is marked as such.

    python3 scripts/ctle1_caps.py [NETLIST]

Exits non-zero with a message on a missing or unreadable netlist, a capacitor line that can't be read,
a line of no known kind, or a netlist with no .subckt ctle1 or no capacitor in it.
"""
import re
import subprocess
import sys
from pathlib import Path

ESTIMATES_FF = {"out_p": 10.0, "out_n": 10.0, "ep": 4.0, "en": 4.0}
GROUND = "vss"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnuam]?)(?:f|F)?$")


class NetlistError(Exception):
    pass


def value(word):
    """A SPICE number in farads: 1.2e-15, 1.2f, 1.2fF."""
    found = NUMBER.match(word.strip().lower().replace("meg", "e6"))
    if not found:
        raise ValueError(word)
    return float(found[1]) * SCALE.get(found[2], 1.0)


def read(path):
    """(ports of .subckt ctle1, {net: {other net: farads}}) from the flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist (signoff extract signoff/ctle1.toml ctle1 writes it)")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append((number, raw.strip()))
    ports, caps, inside, on_devices = None, {}, False, set()
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: a .subckt line with no name")
            inside = words[1].lower() == "ctle1"
            if inside:
                ports = words[2:]
        elif head == ".ends":
            inside = False
        elif head in (".end", ".option", ".options", ".param"):
            continue
        elif not inside:
            raise NetlistError(f"{path}:{number}: a line outside .subckt ctle1: {line[:80]}")
        elif head[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: a capacitor line with no value: {line[:80]}")
            try:
                farads = value(words[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: cannot read the capacitor's value '{words[3]}': {line[:80]}") from None
            a, b = words[1], words[2]
            if a == b:
                raise NetlistError(f"{path}:{number}: a capacitor from a net to itself: {line[:80]}")
            caps.setdefault(a, {}).setdefault(b, 0.0)
            caps.setdefault(b, {}).setdefault(a, 0.0)
            caps[a][b] += farads
            caps[b][a] += farads
        elif head[0] in "xmqd":
            on_devices.update(w for w in words[1:] if "=" not in w)
        elif head[0] == "r":
            continue
        else:
            raise NetlistError(f"{path}:{number}: a line of no known kind: {line[:80]}")
    if ports is None:
        raise NetlistError(f"{path}: no .subckt ctle1 in it")
    if not caps:
        raise NetlistError(f"{path}: no wiring capacitor in .subckt ctle1 (was it extracted with capacitance?)")
    return ports, caps, on_devices


def table(ports, caps, on_devices=None):
    """Markdown rows: the estimated nets first, then the ports, then the inner nets, largest first."""
    def total(net):
        return sum(caps.get(net, {}).values())

    named = [net for net in ESTIMATES_FF if net in caps or net in ports]
    missing = [net for net in ESTIMATES_FF if net not in caps]
    if missing:
        raise NetlistError(f"no capacitance on {', '.join(missing)}: the netlist does not name those nets")
    rest = sorted((net for net in caps if net not in named and net != GROUND), key=lambda net: (net not in ports, -total(net), net))
    rows = ["| net | extracted, total (fF) | of it to vss (fF) | to other nets (fF) | schematic's estimate (fF) |",
            "|---|---|---|---|---|"]
    for net in named + rest:
        to_ground = caps[net].get(GROUND, 0.0) if net != GROUND else 0.0
        estimate = ESTIMATES_FF.get(net)
        floating = on_devices is not None and net not in on_devices and net not in ports
        rows.append(f"| {net}{' (no device terminal)' if floating else ''} | {total(net) * 1e15:.2f} | {to_ground * 1e15:.2f} | {(total(net) - to_ground) * 1e15:.2f} | "
                    f"{'' if estimate is None else f'{estimate:g}'} |")
    return rows


def provenance(path):
    root = Path(__file__).resolve().parent.parent
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", "layout", "blocks/ctle1.sp"],
                           capture_output=True, text=True).stdout.strip()
    where = f"commit {commit}" if commit else "no git commit"
    if dirty:
        where += " with uncommitted changes to layout/ or blocks/ctle1.sp"
    return f"`python3 scripts/ctle1_caps.py {path}` on {where}"


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/ctle1.spice"
    try:
        ports, caps, on_devices = read(path)
        rows = table(ports, caps, on_devices)
    except NetlistError as error:
        print(f"ctle1_caps: {error}", file=sys.stderr)
        return 1
    print(f"Extracted wiring capacitance of ctle1 (Magic, through signoff), from {path}; {provenance(path)}.")
    print("Estimates: the ideal wire loads that blocks/ctle1.sp held before the layout. A net with no device terminal")
    print("is a piece that no device reaches (in Magic's extraction, each resistor's body, which signoff ties off")
    print("through 1e15 ohm; the kit's resistor models hold their own body capacitance).\n")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
