# ==============================================================================
# charge.py
# Switch-charge offset of every step from capdac_charge
# ==============================================================================
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from phoslice.bench import sequence as seq
from phoslice.model import array, search

BITS      = 8
REDUNDANT = 6
CODES     = (63, 192)
SHIFTED   = "shift"     # code 63 again with VCM raised by SHIFT_V
SHIFT_V   = 0.05
VREF      = 1.0         # every corner of the specification
BENCH     = "capdac_charge"
PATH_BAR  = 0.05        # LSB of the whole array
COLUMNS   = ("corner", "netlist", "index", "step", "joins", "code", "charge_lsb", "top0_mv",
             "slope_lsb_per_v", "residue_mv")
FIGURE    = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


class ChargeError(ValueError):
    pass


@dataclass(frozen=True)
class Offset:
    corner: str
    netlist: str        # "schematic" or "extracted"
    index: int
    step: str           # B0, B1, R2 ...
    joins: int | None   # section that joins at the step
    code: int
    charge_lsb: float   # charge the step adds, in Cu VREF (1 LSB of the whole array)
    top0_mv: float      # TOP0 against its level before the VCM switches open
    slope_lsb_per_v: float  # change of charge_lsb with the level of the top plates
    residue_mv: float   # the model's TOP0 less VCM on the path, before the step acts


# ---- Run logs ----------------------------------------------------------------

def figures(path) -> dict[str, float]:
    """Every "name = number" line of a run log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChargeError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ChargeError(f"{path}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise ChargeError(f"{path}: {name} = {value} is not finite")
        found[name] = number
    return found


def residues(code: int) -> list[float]:
    """TOP0 less VCM (V) just before each step acts, on the model's ideal array with
    the slice's drive: 0 at B0, where every top plate still sits at VCM."""
    record = seq.path(BITS, REDUNDANT, code)
    units = array.unit_counts(BITS)
    sections = array.section_of(BITS)
    vin = (code + 0.5) / 2 ** BITS * VREF
    out = [0.0]
    for s, step in enumerate(record.steps[:-1]):
        drive = record.node(s).drive()[0]
        level = np.where(drive == array.VREF, VREF, np.where(drive == array.VIN, vin, 0.0))
        joined = sections <= step.x
        out.append(float((units[joined] * (level[joined] - vin)).sum() / units[joined].sum()))
    return out


def corner_offsets(path, corner: str, netlist: str) -> list[Offset]:
    values = figures(path)

    def value(label, step, kind, unit):
        name = f"{kind}_{label}_{step.name.lower()}_{unit}"
        if name not in values:
            raise ChargeError(f"{path}: no figure {name}")
        return values[name]

    steps = search.plan(BITS, REDUNDANT)
    slopes = [(value(SHIFTED, step, "charge", "lsb") - value(CODES[0], step, "charge", "lsb"))
              / SHIFT_V for step in steps]
    out = []
    for code in CODES:
        for step, slope, residue in zip(steps, slopes, residues(code)):
            out.append(Offset(corner, netlist, step.index, step.name, step.joins, code,
                              value(code, step, "charge", "lsb"), value(code, step, "top0", "mv"),
                              slope, residue * 1e3))
    return out


def read_runs(folder) -> list[Offset]:
    """Offsets of every corner under a signoff sim output folder."""
    folder = Path(folder)
    runs = folder / "spec" / BENCH
    corners = sorted(path for path in runs.glob("*") if path.is_dir()) if runs.is_dir() else []
    if not corners:
        raise ChargeError(f"{folder}: no run of {BENCH}")
    netlists = folder / "netlists"
    if (netlists / "capdac.schematic.spice").is_file():
        netlist = "schematic"
    elif (netlists / "capdac.spice").is_file():
        netlist = "extracted"
    else:
        raise ChargeError(f"{netlists}: no netlist of capdac")
    out = []
    for corner in corners:
        out += corner_offsets(corner / "run.log", corner.name, netlist)
    return out


# ---- Path change -------------------------------------------------------------

def path_change(offsets: list[Offset]) -> list[tuple[str, str, float, float]]:
    """(corner, step, measured change, estimated change) of the second code's charge
    less the first's. The estimate is the step's slope times the change of the
    residue between the paths, which the held bottom plates do not produce."""
    table = {(o.netlist, o.corner, o.step, o.code): o for o in offsets}
    out = []
    for netlist, corner in sorted({(o.netlist, o.corner) for o in offsets}):
        where = corner if netlist == "extracted" else f"{corner} ({netlist})"
        for step in search.plan(BITS, REDUNDANT):
            pair = [table.get((netlist, corner, step.name, code)) for code in CODES]
            if None in pair:
                raise ChargeError(f"{where} {step.name}: a path is missing")
            first, second = pair
            estimate = first.slope_lsb_per_v * (second.residue_mv - first.residue_mv) * 1e-3
            out.append((where, step.name, second.charge_lsb - first.charge_lsb, estimate))
    return out


def largest(changes, column: int = 2):
    """The change of largest size in a column; the first of equal sizes."""
    if not changes:
        raise ChargeError("no change to compare")
    best = changes[0]
    for change in changes[1:]:
        if abs(change[column]) > abs(best[column]):
            best = change
    return best


# ---- Table -------------------------------------------------------------------

def write_table(path, offsets: list[Offset], run: str) -> None:
    path = Path(path)
    with path.open("w", newline="") as handle:
        handle.write(f"# {path.name}, generated by python3 -m phoslice.bench.charge from "
                     f"{run}; not edited by hand\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for o in offsets:
            writer.writerow([o.corner, o.netlist, o.index, o.step,
                             "" if o.joins is None else o.joins, o.code,
                             repr(o.charge_lsb), repr(o.top0_mv),
                             repr(o.slope_lsb_per_v), repr(o.residue_mv)])


def read_table(path) -> list[Offset]:
    """The table as write_table left it; the linearity command reads it so."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ChargeError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("# ") or "generated by" not in lines[0]:
        raise ChargeError(f"{path}: the first line does not say that the table is generated")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ChargeError(f"{path}: the header is not {','.join(COLUMNS)}")
    out = []
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(COLUMNS):
            raise ChargeError(f"{path}:{number}: {len(row)} fields, {len(COLUMNS)} expected")
        try:
            offset = Offset(row[0], row[1], int(row[2]), row[3],
                            int(row[4]) if row[4] else None, int(row[5]),
                            *(float(field) for field in row[6:]))
        except ValueError:
            raise ChargeError(f"{path}:{number}: unreadable row {','.join(row)}") from None
        if not all(math.isfinite(field) for field in (offset.charge_lsb, offset.top0_mv,
                                                      offset.slope_lsb_per_v, offset.residue_mv)):
            raise ChargeError(f"{path}:{number}: a figure is not finite")
        out.append(offset)
    if not out:
        raise ChargeError(f"{path}: no rows")
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="phoslice.bench.charge",
                                     description="Switch-charge offset of every step")
    parser.add_argument("folder", nargs="+", help="output folder of signoff sim (its --out)")
    parser.add_argument("--run", required=True, action="append",
                        help="the signoff sim command line that filled each folder, in order")
    parser.add_argument("--out", required=True, help="CSV to write")
    args = parser.parse_args(argv)
    try:
        if len(args.run) != len(args.folder):
            raise ChargeError(f"{len(args.folder)} folders, {len(args.run)} runs named")
        offsets = [offset for folder in args.folder for offset in read_runs(folder)]
        if len({(o.netlist, o.corner, o.step, o.code) for o in offsets}) != len(offsets):
            raise ChargeError("two folders hold the same netlist and corner")
        changes = path_change(offsets)
        measured = largest(changes, 2)
        estimated = largest(changes, 3)
    except ChargeError as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1
    write_table(args.out, offsets, " and ".join(args.run))

    table = {}
    for o in offsets:
        where = o.corner if o.netlist == "extracted" else f"{o.corner} ({o.netlist})"
        table[(where, o.step, o.code)] = o
    print(f"{'corner':<20} {'step':<5} " + " ".join(f"{code:>9}" for code in CODES)
          + f" {'change':>9} {'slope':>9} {'estimate':>9}  (LSB of the whole array, LSB/V)")
    for where, step, change, estimate in changes:
        first = table[(where, step, CODES[0])]
        print(f"{where:<20} {step:<5} "
              + " ".join(f"{table[(where, step, code)].charge_lsb:9.4f}" for code in CODES)
              + f" {change:9.4f} {first.slope_lsb_per_v:9.4f} {estimate:9.4f}")
    for what, (corner, step, *pair), column in (("measured", measured, 0),
                                                ("estimated", estimated, 1)):
        change = pair[column]
        verdict = "below" if abs(change) < PATH_BAR else "not below"
        print(f"largest {what} change with the path: {change:+.4f} LSB ({corner}, {step}), "
              f"{verdict} {PATH_BAR} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
