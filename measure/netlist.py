"""Compares two SPICE netlists of one subcircuit up to the names of its
inner nets: the top's xschem netlist (build/xschem/heitrim.spice, made by
`make netlist` from design/heitrim.sch) against the hand-written top that it
replaced (tests/cases/heitrim_handwritten.spice).

    python3 measure/netlist.py REFERENCE.spice NETLIST.spice [CELL]

Two netlists of CELL are equivalent when
  - each holds exactly one .subckt, CELL, with the same pins in the same
    order (a netlist that defines a leaf as well, as xschem does for a
    symbol that descends into an empty schematic, is not the top alone);
  - they hold the same instances (X lines: by name, the same subcircuit,
    the same number of pins) and the same capacitors (C lines: by name,
    the same value, m = 1 or none);
  - one map, one to one, takes every net of the reference to a net of the
    other: a pin to itself, and each instance pin's net, or each
    capacitor's pair of nets, to the one at the same place in the other.
Any other element (R, M, V, ...), a parameter on an instance, an unreadable
value or a line outside the subcircuit other than a comment is an error:
the top wires blocks and wire loads and nothing else.

It prints what it compared and exits 0 when they are equivalent, 1 when
they differ, 2 when a file can't be read; `compare` raises NetlistError
with the first difference.
"""

import re
import sys

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
      "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(Exception):
    """The netlists differ, or one can't be read as a top of this kind."""


def value(text):
    """A SPICE number with its scale suffix (20f, 50e-15, 1meg) as a float."""
    m = VALUE.match(text.strip())
    if not m:
        raise NetlistError(f"not a value: {text!r}")
    scale = SI[m.group(2).lower()] if m.group(2) else 1.0
    return float(m.group(1)) * scale


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blanks dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the file")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse(text, cell):
    """(pins, instances {name: (subckt, nets)}, capacitors {name: (a, b, F)})."""
    lines = logical_lines(text)
    subckts = [ln.split()[1] for ln in lines if ln.lower().startswith(".subckt")]
    if subckts != [cell]:
        raise NetlistError(f"expected one .subckt, {cell}; found {subckts or 'none'}")
    pins, insts, caps, inside, ended = None, {}, {}, False, False
    for ln in lines:
        tok = ln.split()
        key = tok[0].lower()
        if key == ".subckt":
            pins, inside = tok[2:], True
            if len(set(pins)) != len(pins):
                raise NetlistError(f"a pin repeats on the .subckt line of {cell}")
            continue
        if key == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside, ended = False, True
            continue
        if not inside:
            raise NetlistError(f"a line outside the subcircuit: {ln!r}")
        name = tok[0]
        if name.upper() in (k.upper() for k in list(insts) + list(caps)):
            raise NetlistError(f"element {name} appears twice")
        if key.startswith("x"):
            if any("=" in t for t in tok[1:]):
                raise NetlistError(f"instance {name} carries a parameter: {ln!r}")
            if len(tok) < 3:
                raise NetlistError(f"instance {name} has no pins: {ln!r}")
            insts[name.upper()] = (tok[-1], tok[1:-1])
        elif key.startswith("c"):
            rest = tok[4:]
            if len(tok) < 4 or any(t.lower() not in ("m=1", "m=1.0") for t in rest):
                raise NetlistError(f"capacitor {name} is not 'C a b value [m=1]': {ln!r}")
            caps[name.upper()] = (tok[1], tok[2], value(tok[3]))
        else:
            raise NetlistError(f"element {name} is neither an instance nor a capacitor")
    if not ended:
        raise NetlistError(f"{cell} has no .ends")
    return pins, insts, caps


class NetMap:
    """A one-to-one map of nets, reference to other."""

    def __init__(self):
        self.fwd, self.back = {}, {}

    def bind(self, a, b, where):
        if self.fwd.get(a, b) != b:
            raise NetlistError(f"{where}: net {a} of the reference is {self.fwd[a]} "
                               f"elsewhere, {b} here")
        if self.back.get(b, a) != a:
            raise NetlistError(f"{where}: net {b} stands for {self.back[b]} "
                               f"elsewhere, {a} here")
        self.fwd[a], self.back[b] = b, a

    def bind_pair(self, ab, cd, where):
        """Binds a to c and b to d, or else a to d and b to c."""
        keep = dict(self.fwd), dict(self.back)
        try:
            self.bind(ab[0], cd[0], where)
            self.bind(ab[1], cd[1], where)
            return
        except NetlistError:
            self.fwd, self.back = dict(keep[0]), dict(keep[1])
        self.bind(ab[0], cd[1], where)
        self.bind(ab[1], cd[0], where)


def compare(ref_text, new_text, cell="heitrim", rel=1e-9):
    """Raises NetlistError with the first difference; returns a summary."""
    rpins, rinst, rcaps = parse(ref_text, cell)
    npins, ninst, ncaps = parse(new_text, cell)
    if rpins != npins:
        raise NetlistError(f"pins differ: {' '.join(rpins)} against {' '.join(npins)}")
    nets = NetMap()
    for p in rpins:
        nets.bind(p, p, f"pin {p}")
    if set(rinst) != set(ninst):
        raise NetlistError(f"instances differ: only in the reference "
                           f"{sorted(set(rinst) - set(ninst))}, only in the other "
                           f"{sorted(set(ninst) - set(rinst))}")
    for name in sorted(rinst):
        (rsub, rnets), (nsub, nnets) = rinst[name], ninst[name]
        if rsub != nsub:
            raise NetlistError(f"{name}: subcircuit {rsub} against {nsub}")
        if len(rnets) != len(nnets):
            raise NetlistError(f"{name}: {len(rnets)} pins against {len(nnets)}")
        for i, (a, b) in enumerate(zip(rnets, nnets)):
            nets.bind(a, b, f"{name} pin {i + 1}")
    if set(rcaps) != set(ncaps):
        raise NetlistError(f"capacitors differ: only in the reference "
                           f"{sorted(set(rcaps) - set(ncaps))}, only in the other "
                           f"{sorted(set(ncaps) - set(rcaps))}")
    for name in sorted(rcaps):
        ra, rb, rv = rcaps[name]
        na, nb, nv = ncaps[name]
        if abs(rv - nv) > rel * max(abs(rv), abs(nv)):
            raise NetlistError(f"{name}: {rv:g} F against {nv:g} F")
        # a capacitor's two ends are alike: the ends in either order
        nets.bind_pair((ra, rb), (na, nb), name)
    renamed = sorted(f"{a}->{b}" for a, b in nets.fwd.items() if a != b)
    return (f"{cell}: {len(rpins)} pins in order, {len(rinst)} instances, "
            f"{len(rcaps)} capacitors, {len(nets.fwd)} nets, equivalent"
            + (f"; renamed {', '.join(renamed)}" if renamed else "; same net names"))


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    cell = argv[3] if len(argv) == 4 else "heitrim"
    try:
        texts = [open(p).read() for p in argv[1:3]]
    except OSError as e:
        print(f"netlist: {e}", file=sys.stderr)
        return 2
    try:
        print(compare(texts[0], texts[1], cell))
    except NetlistError as e:
        print(f"netlist: {argv[1]} and {argv[2]} differ: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
