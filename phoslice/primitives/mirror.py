"""Current mirrors, and the device row that every transistor primitive is built from.

Devices come from the kit's Magic generators (sg13g2::sg13_lv_nmos, sg13_lv_pmos), one
finger each (nf 1, guard 0, gate contact on top only, the generator's Via1 and Metal2
pads). probe() draws each device variant once in Magic and reads back its bounding box,
diffusion and Metal2 pads, so the rows below place and wire the generator's own
geometry, never a copy of it.

A Row places its units side by side with their diffusions centred on one line, in the
order given (dummies included), and wires them on two layers:

    gate tracks (Metal3)     ====================  top: one track a gate net
                               |    |    |    |     Metal2 up from each gate pad
                             [D0] [A ] [B ] [D1]    units, diffusion SPACE apart
                              | |  | |  | |  | |    Metal2 down from each drain and source
    drain/source tracks      ====================  bottom: one track a net
    (Metal3)

A net on both sides (a diode's gate and drain) is joined by a Metal2 link right of the
row; supply nets run their tracks onto the guard ring's Metal1 (via1 + via2).

Mirror: diode device A (ratio[0] units) and output device B (ratio[1] units),
interleaved symmetrically (ABBA, BAB, BABBAB, ...) between one dummy at each end.
colsink_mirror is the column sink of the slice (architecture.md, section 2): an NMOS
mirror of IBIAS onto COL whose power-down switches open the diode leg (MSD), the
output leg (MSO) and the mirror gate (MG), and park the output gate at VSS (MP).
"""
from __future__ import annotations

import functools
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from phoslice.layout import magic
from phoslice.layout.magic import Cell, Rect, centred
from phoslice.primitives import guardring

UNIT = 0.005         # Magic internal unit (magscale 1 2), um
SPACE = 0.34         # diffusion to diffusion between units (Act.b 0.21)
TRACK_W = 0.20       # Metal3 track width (Mn.a)
TRACK_P = 0.50       # track pitch (Mn.b 0.21 with margin)
MIN_TRACK = 0.80     # shortest track (Mn.d 0.144 um2)
GAP = 0.60           # diffusion or gate pad to the nearest track centre
STRIP_W = 0.20       # Metal2 strip width
LINK_P = 0.50        # Metal2 link pitch right of the row
VIA = 0.20           # drawn via size (Magic via1/via2/via3)
OWN_VIA_W = 0.58     # below this width the row draws Via1 off the diffusion
M1_EXT = 0.40        # Metal1 run from a contact pad to the row's own Via1

GENERATORS = {"n": "sg13g2::sg13_lv_nmos", "p": "sg13g2::sg13_lv_pmos"}
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Dev:
    """One finger of a kit device: polarity n or p, width and length in um."""

    kind: str
    w: float
    l: float

    @property
    def generator(self) -> str:
        return GENERATORS[self.kind]

    @property
    def own_vias(self) -> bool:
        """Under 0.58 um the generator's Via1 pads break V1.b: the row draws its own."""
        return self.w < OWN_VIA_W

    def params(self) -> dict:
        p = {"w": f"{self.w:g}", "l": f"{self.l:g}", "nf": 1, "m": 1, "guard": 0,
             "topc": 1, "botc": 0}
        if self.own_vias:
            p.update(viasrc=0, viadrn=0, viagate=0)
        return p


@dataclass(frozen=True)
class Geom:
    """A probed device in its own coordinates (um)."""

    bbox: Rect
    diff: Rect
    pads: dict  # "D", "S", "G" -> Metal2 pad Rect
    extra: tuple = ()   # (layer, Rect) that the row paints: its own Via1 pads
    m1: tuple = ()      # (terminal, Metal1 Rect) of the row's own pads, for a bare row


def _parse_mag(text: str) -> tuple[dict, list]:
    layers: dict[str, list[Rect]] = {}
    labels = []
    cur = None
    for line in text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            cur = m.group(1)
            continue
        if line.startswith("rect ") and cur:
            x0, y0, x1, y1 = (int(v) * UNIT for v in line.split()[1:5])
            layers.setdefault(cur, []).append(Rect(x0, y0, x1, y1))
        elif line.startswith("rlabel "):
            f = line.split()
            labels.append((f[-1], (int(f[2]) + int(f[4])) * UNIT / 2,
                           (int(f[3]) + int(f[5])) * UNIT / 2))
    return layers, labels


def _touch(a: Rect, b: Rect) -> bool:
    return a.x0 <= b.x1 + 1e-6 and b.x0 <= a.x1 + 1e-6 and a.y0 <= b.y1 + 1e-6 and b.y0 <= a.y1 + 1e-6


def _union(rs: list[Rect]) -> Rect:
    return Rect(min(r.x0 for r in rs), min(r.y0 for r in rs), max(r.x1 for r in rs), max(r.y1 for r in rs))


def _pad(rects: list[Rect], x: float, y: float) -> Rect:
    """Union of the Metal2 pieces connected to the one under (x, y)."""
    seed = [r for r in rects if r.x0 - 1e-6 <= x <= r.x1 + 1e-6 and r.y0 - 1e-6 <= y <= r.y1 + 1e-6]
    if not seed:
        raise RuntimeError(f"probe: no Metal2 under the label at ({x}, {y})")
    group = list(seed)
    grew = True
    while grew:
        grew = False
        for r in rects:
            if r not in group and any(_touch(r, g) for g in group):
                group.append(r)
                grew = True
    return _union(group)


@functools.lru_cache(maxsize=None)
def probe(dev: Dev) -> Geom:
    """Draw one device with the kit's generator in Magic and read its geometry back."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    with tempfile.TemporaryDirectory(prefix="phoslice-probe-") as tmp:
        args = " ".join(f"{k} {v}" for k, v in dev.params().items())
        tcl = Path(tmp) / "probe.tcl"
        tcl.write_text("\n".join([
            "random seed 1", "snap internal", "load probe -quiet",
            "select top cell; tech unlock *", "box values 0 0 0 0",
            f"magic::gencell {dev.generator} d0 {args}",
            "select top cell; save probe", "writeall force", "quit -noprompt", ""]))
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()),
                               str(tcl)], cwd=tmp, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=120)
        top = Path(tmp) / "probe.mag"
        if proc.returncode != 0 or not top.is_file():
            raise RuntimeError(f"probe of {dev} failed: {proc.stdout[-2000:]}")
        text = top.read_text()
        m = re.search(r"use (\S+)\s+d0\n.*?\nbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text, re.S)
        if not m:
            raise RuntimeError(f"probe of {dev}: no device instance in probe.mag")
        bbox = Rect(*(int(v) * UNIT for v in m.groups()[1:]))
        layers, labels = _parse_mag((Path(tmp) / f"{m.group(1)}.mag").read_text())
    dtype = "ndiff" if dev.kind == "n" else "pdiff"
    diff = _union([r for k in (dtype, dtype + "c", "nmos", "pmos") for r in layers.get(k, [])])
    named = [(n, x, y) for n, x, y in labels if n in ("D", "S", "G")]
    if sorted(n for n, _, _ in named) != ["D", "G", "S"]:
        raise RuntimeError(f"probe of {dev}: labels {sorted(n for n, _, _ in named)}, not D, G, S")
    pads, extra, m1pads = {}, [], []
    if not dev.own_vias:
        m2 = layers.get("metal2", []) + layers.get("via1", [])
        for name, x, y in named:
            pads[name] = _pad(m2, x, y)
        return Geom(bbox, diff, pads)
    m1 = [r for k in ("metal1", dtype + "c", "polycont") for r in layers.get(k, [])]
    for name, x, y in named:
        p = _pad(m1, x, y)
        if name == "G":
            ext = Rect(p.x0, p.y0, p.x1, p.y1 + M1_EXT)
            vy = p.y1 + M1_EXT - VIA / 2 - 0.05
        else:
            ext = Rect(p.x0, p.y0 - M1_EXT, p.x1, p.y1)
            vy = p.y0 - M1_EXT + VIA / 2 + 0.05
        via = centred(p.cx, vy, VIA, VIA)
        extra += [("metal1", ext), ("via1", via)]
        m1pads.append((name, ext))
        pads[name] = Rect(via.x0, via.y0 - 0.05, via.x1, via.y1 + 0.05)
        extra.append(("metal2", pads[name]))
    return Geom(bbox, diff, pads, tuple(extra), tuple(m1pads))


@dataclass
class Unit:
    """One placed finger: device, instance name and its drain, gate and source nets."""

    dev: Dev
    name: str
    d: str
    g: str
    s: str


@dataclass
class Track:
    net: str
    y: float
    x0: float
    x1: float


@dataclass
class Row:
    """A row of units with its gate tracks above and drain/source tracks below."""

    units: list[Unit]
    bottom: list[str]                    # drain/source track order, nearest the row first
    top: list[str]                       # gate track order, nearest the row first
    supplies: tuple[str, ...] = ("VSS",)  # nets that go to the guard ring, not linked
    bare: bool = False                   # no tracks: ports on the units' own Metal1 pads
    top_pitch: float = TRACK_P           # gate track pitch (wider to cut coupling)
    tracks: dict = field(default_factory=dict)   # (side, net) -> Track
    pins: dict = field(default_factory=dict)     # net -> Metal1 Rect, for a bare row
    box: Rect | None = None              # content box: units, tracks and links

    def draw(self, c: Cell, x0: float = 0.0, y0: float = 0.0) -> Rect:
        """Place and wire the row; diffusion centre line at y0; return the content box."""
        geos = [probe(u.dev) for u in self.units]
        x = x0
        placed = []   # (unit, geom, ox, oy)
        for u, g in zip(self.units, geos):
            ox, oy = x - g.diff.x0, y0 - g.diff.cy
            ox, oy = magic.snap(ox), magic.snap(oy)
            c.device(u.dev.generator, u.name, ox + g.bbox.x0, oy + g.bbox.y0, **u.dev.params())
            for layer, r in g.extra:
                if not (self.bare and layer != "metal1"):
                    c.paint(layer, Rect(ox + r.x0, oy + r.y0, ox + r.x1, oy + r.y1))
            if self.bare:
                if not g.m1:
                    raise ValueError(f"a bare row needs units under {OWN_VIA_W} um: {u.dev}")
                nets = {"D": u.d, "S": u.s, "G": u.g}
                for t, r in g.m1:
                    self.pins.setdefault(nets[t], Rect(ox + r.x0, oy + r.y0, ox + r.x1, oy + r.y1))
            placed.append((u, g, ox, oy))
            x = ox + g.diff.x1 + SPACE
        if self.bare:
            self.box = _union([Rect(ox + g.bbox.x0, oy + g.bbox.y0, ox + g.bbox.x1, oy + g.bbox.y1)
                               for _, g, ox, oy in placed] + list(self.pins.values()))
            return self.box
        diff_lo = min(oy + min(g.diff.y0, g.pads["D"].y0 - 0.1, g.pads["S"].y0 - 0.1)
                      for _, g, _, oy in placed)
        gate_hi = max(oy + g.pads["G"].y1 for _, g, _, oy in placed)
        xs = [ox + g.pads[t].cx for _, g, ox, _ in placed for t in "DSG"]
        tx0, tx1 = min(xs) - 0.3, max(xs) + 0.3
        nets_b = {n for u in self.units for n in (u.d, u.s)}
        nets_t = {u.g for u in self.units}
        if nets_b - set(self.bottom):
            raise ValueError(f"drain/source nets without a track: {sorted(nets_b - set(self.bottom))}")
        if nets_t - set(self.top):
            raise ValueError(f"gate nets without a track: {sorted(nets_t - set(self.top))}")
        for k, net in enumerate(self.bottom):
            self.tracks[("b", net)] = Track(net, magic.snap(diff_lo - GAP - k * TRACK_P), tx0, tx1)
        for k, net in enumerate(self.top):
            self.tracks[("t", net)] = Track(net, magic.snap(gate_hi + GAP - 0.1 + k * self.top_pitch), tx0, tx1)
        # each track spans only the strips that land on it
        span: dict = {}
        for u, g, ox, _ in placed:
            for side, t, net in (("b", "D", u.d), ("b", "S", u.s), ("t", "G", u.g)):
                span.setdefault((side, net), []).append(ox + g.pads[t].cx)
        for key, t in self.tracks.items():
            xs_k = span.get(key)
            if not xs_k:
                raise ValueError(f"track {key} has no strip")
            t.x0, t.x1 = magic.snap(min(xs_k) - 0.3), magic.snap(max(xs_k) + 0.3)
            if t.x1 - t.x0 < MIN_TRACK:          # Mn.d: 0.144 um2 at 0.2 um width
                m = (t.x0 + t.x1) / 2
                t.x0, t.x1 = magic.snap(m - MIN_TRACK / 2), magic.snap(m + MIN_TRACK / 2)
        # Metal2 strips and via2 onto the tracks
        for u, g, ox, oy in placed:
            for t, net in (("D", u.d), ("S", u.s)):
                p = g.pads[t]
                cx = magic.snap(ox + p.cx)
                ty = self.tracks[("b", net)].y
                c.paint("metal2", Rect(cx - STRIP_W / 2, ty - 0.15, cx + STRIP_W / 2, oy + p.y0 + 0.05))
                c.paint("via2", centred(cx, ty, VIA, VIA))
            p = g.pads["G"]
            cx = magic.snap(ox + p.cx)
            ty = self.tracks[("t", u.g)].y
            c.paint("metal2", Rect(cx - STRIP_W / 2, oy + p.y1 - 0.05, cx + STRIP_W / 2, ty + 0.15))
            c.paint("via2", centred(cx, ty, VIA, VIA))
        # links for nets on both sides, right of the row
        lx = tx1 + 0.2
        for net in self.bottom:
            if net in self.top and net not in self.supplies:
                lx += LINK_P
                yb, yt = self.tracks[("b", net)].y, self.tracks[("t", net)].y
                c.paint("metal2", Rect(lx - STRIP_W / 2, yb - 0.15, lx + STRIP_W / 2, yt + 0.15))
                c.paint("via2", centred(lx, yb, VIA, VIA))
                c.paint("via2", centred(lx, yt, VIA, VIA))
                self.tracks[("b", net)].x1 = magic.snap(lx + 0.3)
                self.tracks[("t", net)].x1 = magic.snap(lx + 0.3)
        for t in self.tracks.values():
            c.paint("metal3", Rect(t.x0, t.y - TRACK_W / 2, t.x1, t.y + TRACK_W / 2))
        ys = [t.y for t in self.tracks.values()]
        xr = max([t.x1 for t in self.tracks.values()] + [ox + g.diff.x1 for _, g, ox, _ in placed])
        top_y = max(ys + [gate_hi])
        self.box = Rect(min(x0, tx0), min(ys) - TRACK_W / 2, xr, top_y + TRACK_W / 2)
        return self.box

    def to_ring(self, c: Cell, outer: Rect, net: str, side: str = "left") -> None:
        """Run every track of a supply net onto the ring's Metal1 on one side."""
        xr = guardring.centre_x(outer, side)
        for (s, n), t in self.tracks.items():
            if n != net:
                continue
            if side == "left":
                c.paint("metal3", Rect(xr - 0.15, t.y - TRACK_W / 2, t.x0 + 0.1, t.y + TRACK_W / 2))
            else:
                c.paint("metal3", Rect(t.x1 - 0.1, t.y - TRACK_W / 2, xr + 0.15, t.y + TRACK_W / 2))
            guardring.via_to_ring(c, outer, side, t.y)

    def label(self, c: Cell, net: str, side: str | None = None) -> None:
        """Label a port on its track (the bottom one if the net has both)."""
        if self.bare:
            r = self.pins[net]
            c.label(net, "metal1", centred(r.cx, r.cy, 0.1, 0.1))
            return
        keys = [k for k in self.tracks if k[1] == net and (side is None or k[0] == side)]
        if not keys:
            raise ValueError(f"no track for {net}")
        keys.sort()
        t = self.tracks[keys[0]]
        x = t.x0 + 0.2
        c.label(net, "metal3", Rect(x - 0.05, t.y - 0.05, x + 0.05, t.y + 0.05))


def interleave(na: int, nb: int) -> list[str]:
    """A symmetric order of na 'A' and nb 'B' units (ABBA, BAB, BABBAB, ...)."""
    if na < 1 or nb < 1:
        raise ValueError("each device needs at least one unit")

    def spread(a: int, b: int) -> list[str]:
        """a 'A' and b 'B', each letter as evenly spaced as the other (Bresenham)."""
        out, ca, cb = [], 0, 0
        for _ in range(a + b):
            if cb >= b or (ca < a and (ca + 0.5) / a <= (cb + 0.5) / b):
                out.append("A")
                ca += 1
            else:
                out.append("B")
                cb += 1
        return out

    if na % 2 == 0 and nb % 2 == 0:
        half = spread(na // 2, nb // 2)
        # mirror so the centre pair is BB or AA (common centroid)
        return half + half[::-1]
    if na % 2 == 1 and nb % 2 == 0:
        half = spread(na // 2, nb // 2) if na > 1 else ["B"] * (nb // 2)
        return half + ["A"] + half[::-1]
    if nb % 2 == 1 and na % 2 == 0:
        half = spread(na // 2, nb // 2) if nb > 1 else ["A"] * (na // 2)
        return half + ["B"] + half[::-1]
    return spread(na, nb)


@dataclass
class Mirror:
    """A current mirror: diode A (ratio[0] units) onto output B (ratio[1] units).

    kind "n": sources at VSS, in a ptap ring; kind "p": sources at VDD, in an NWell with
    an ntap ring. Ports IN (diode drain and gate), OUT, and the supply.
    """

    name: str
    kind: str = "n"
    w: float = 1.0
    l: float = 0.5
    ratio: tuple[int, int] = (1, 1)
    fingers: int = 2          # units of the diode for ratio[0] = 1

    @property
    def supply(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def counts(self) -> tuple[int, int]:
        return self.ratio[0] * self.fingers, self.ratio[1] * self.fingers

    def order(self) -> list[str]:
        return ["DUM"] + interleave(*self.counts) + ["DUM"]

    def units(self, ia: str = "IN", ib: str = "OUT", gate: str = "IN") -> list[Unit]:
        dev = Dev(self.kind, self.w, self.l)
        out = []
        for k, r in enumerate(self.order()):
            if r == "DUM":
                out.append(Unit(dev, f"xdum{k}", self.supply, self.supply, self.supply))
            elif r == "A":
                out.append(Unit(dev, f"xa{k}", ia, gate, self.supply))
            else:
                out.append(Unit(dev, f"xb{k}", ib, gate, self.supply))
        return out

    def cell(self) -> Cell:
        c = Cell(self.name)
        s = self.supply
        row = Row(self.units(), bottom=[s, "IN", "OUT"], top=["IN", s], supplies=(s,))
        box = row.draw(c)
        outer = guardring.ring(c, box, "ptap" if self.kind == "n" else "ntap", s)
        row.to_ring(c, outer, s)
        row.label(c, "IN", "b")
        row.label(c, "OUT")
        c.ll = _ll(outer, self.kind == "p")
        return c

    def spice_params(self) -> dict:
        na, nb = self.counts
        return {"name": self.name, "model": MODELS[self.kind], "supply": self.supply,
                "w": self.w, "l": self.l, "na": na, "nb": nb, "ndum": 2,
                "order": " ".join(self.order())}


def _ll(outer: Rect, nwell: bool) -> tuple[float, float]:
    e = guardring.NW_ENC if nwell else 0.0
    return (outer.x0 - e, outer.y0 - e)


# ---- the column sink's mirror ---------------------------------------------------------

@dataclass
class ColsinkMirror:
    """NMOS mirror of IBIAS onto COL with its power-down switches.

    MD (diode, na units) and MO (output, nb units) interleave between end dummies, all
    W wm, L lm. The switches are thin-oxide at L 0.13 (the leakage line of
    architecture.md, section 3: off NMOS at L 0.13 cut the long-L mirror). The leg
    switches sit in the sources, where their gates see the whole of VDD, so they pass
    IBIAS with a few mV and match each other:
      MSD  SD -> VSS,  gate PDB   opens the diode leg (MD's source)
      MSO  SO -> VSS,  gate PDB   opens the output leg (MO's source)
      MG   NGD -> NG,  gate PDB   opens the mirror gate
      MP   NG  -> VSS, gate PD    parks the output gate at VSS
    IBIAS is MD's drain and gate (NGD); COL is MO's drain.
    """

    name: str = "colsink_mirror"
    wm: float = 0.5
    lm: float = 2.0
    ratio: tuple[int, int] = (1, 1)
    fingers: int = 2
    wsw: float = 1.0          # MSD, MSO
    wg: float = 0.3           # MG, MP
    lsw: float = 0.13

    def mirror(self) -> Mirror:
        return Mirror(self.name, "n", self.wm, self.lm, self.ratio, self.fingers)

    def units(self) -> list[Unit]:
        units = self.mirror().units(ia="IBIAS", ib="COL", gate="IBIAS")
        for u in units:
            if u.name.startswith("xa"):
                u.s = "SD"
            elif u.name.startswith("xb"):
                u.g, u.s = "NG", "SO"
        sw = Dev("n", self.wsw, self.lsw)
        gs = Dev("n", self.wg, self.lsw)
        units += [Unit(sw, "xsd", "SD", "PDB", "VSS"),
                  Unit(sw, "xso", "SO", "PDB", "VSS"),
                  Unit(gs, "xg", "IBIAS", "PDB", "NG"),
                  Unit(gs, "xp", "NG", "PD", "VSS")]
        return units

    def cell(self) -> Cell:
        c = Cell(self.name)
        row = Row(self.units(), bottom=["VSS", "SD", "SO", "NG", "IBIAS", "COL"],
                  top=["IBIAS", "NG", "VSS", "PDB", "PD"], supplies=("VSS",))
        box = row.draw(c)
        outer = guardring.ring(c, box, "ptap", "VSS")
        row.to_ring(c, outer, "VSS")
        for net in ("IBIAS", "COL", "PD", "PDB"):
            row.label(c, net, "b" if net == "IBIAS" else None)
        c.ll = _ll(outer, False)
        return c

    def spice_params(self) -> dict:
        na, nb = self.mirror().counts
        return {"name": self.name, "wm": self.wm, "lm": self.lm, "na": na, "nb": nb,
                "wsw": self.wsw, "wg": self.wg, "lsw": self.lsw,
                "order": " ".join(self.mirror().order())}


def cells() -> dict:
    """The mirror instances: name -> (layout factory, template, schematic parameters)."""
    cs = ColsinkMirror()
    pm = Mirror("pmirror_1x2", kind="p", w=1.0, l=0.5, ratio=(1, 2), fingers=1)
    return {
        "colsink_mirror": (cs.cell, "colsink_mirror", cs.spice_params()),
        "pmirror_1x2": (pm.cell, "pmirror_1x2", pm.spice_params()),
    }
