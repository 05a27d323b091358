"""Wiring capacitance of each net in an extracted netlist (Magic's C lines).

    python3 -m phoslice.bench.netcap NETLIST NET [NET ...]

Prints, for each net named, 'NET_wiring_fF = total' and its largest couplings.
Every line of the netlist must parse: an unknown element line is an error.
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text: str) -> float:
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a value: {text!r}")
    num, suf = float(m.group(1)), m.group(2).lower()
    if suf and suf[0] in UNITS and not suf.startswith("meg"):
        num *= UNITS[suf[0]]
    elif suf.startswith("meg"):
        num *= 1e6
    elif suf not in ("", "f"):
        raise ValueError(f"unknown unit in {text!r}")
    return num


def couplings(path: Path) -> dict[str, dict[str, float]]:
    """net -> other net -> capacitance (F), from every C line of the netlist."""
    text = Path(path).read_text()
    out: dict[str, dict[str, float]] = defaultdict(lambda: defaultdict(float))
    ncap = 0
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        head = line[0].upper()
        if head == "C":
            f = line.split()
            if len(f) < 4:
                raise ValueError(f"{path}:{n}: capacitor line cut short: {raw!r}")
            a, b, c = f[1], f[2], value(f[3])
            out[a][b] += c
            out[b][a] += c
            ncap += 1
        elif head in "XRMVI+":
            continue
        else:
            raise ValueError(f"{path}:{n}: unparsed line: {raw!r}")
    if ncap == 0:
        raise ValueError(f"{path}: no capacitor line")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist")
    ap.add_argument("nets", nargs="+")
    a = ap.parse_args(argv)
    cp = couplings(Path(a.netlist))
    for net in a.nets:
        if net not in cp:
            print(f"net {net} has no wiring capacitance in {a.netlist}", file=sys.stderr)
            return 1
        tot = sum(cp[net].values()) * 1e15
        top = sorted(cp[net].items(), key=lambda kv: -kv[1])[:4]
        desc = ", ".join(f"{k} {v * 1e15:.3f}" for k, v in top)
        print(f"{net}_wiring_fF = {tot:.3f}   ({desc})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
