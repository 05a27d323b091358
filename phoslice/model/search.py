"""The redundant search of the reference, section III (Fig. 6, eqs. 3 to 6), with the
capacitor control of section III.2 (Figs. 7 to 10), vectorised over inputs.

Steps for n bits with r redundant steps (0 <= r <= n-2): B0, B1, then for
x = 2 .. n-1 the pair Rx, Bx while x <= r+1, and Bx alone after that; n + r decisions.
r = 0 is the original JS search, r = n-2 the full redundant search (8 bits, 6 steps:
B0 B1 R2 B2 ... R7 B7, 14 decisions, architecture.md section 2).

Node values, numerator H over denominator D = 2^(x+1):

- B0: 1/2. B1: (2 H_B0 + (-1)^(d+1)) / 4.
- Rx (eq. 3): (2 H_B(x-1) + 2 (-1)^(d_B(x-1)+1)) / 2^(x+1); the irregular nodes: 2 when
  every earlier decision is 0, 2^(x+1) - 2 when every earlier decision is 1.
- Bx after Rx (eq. 4): (H_Rx + (-1)^(d_Rx+1)) / 2^(x+1).
- Bx after B(x-1) (binary, past the redundant steps): (2 H_B(x-1) + (-1)^(d+1)) / 2^(x+1).
- Code: H_B(n-1) - 1 + d_B(n-1), the code that the final node implies; eq. (6) gives
  the same from the decisions (see eq6_code).

Capacitor control (section III.2). The state is the line word p (x bits b_0 .. b_(x-1),
b_0 first) and the drive of C-1L and C-1R (cL, cR: 1 = VREF). Group j of every joined
section follows b_j (array.py), so the joined sections hold 2p Cu at VREF and
H = 2p + cL + cR.

- B0: cL = 0, cR = 1 (S-1L^0 and S-1R^1 closed).
- B1 and binary Bx: section x joins; b_(x-1) = d; cL = 0, cR = 1.
- Rx: section x joins; b_(x-1) = d_B(x-1); cL = cR = d_B(x-1); at the left irregular
  node cL = cR = 1, at the right one cL = cR = 0 (Fig. 8a).
- Bx after Rx: cL = 0, cR = 1 and p = H_Rx / 2 - 1 + d_Rx, so that
  H_Bx = H_Rx + (-1)^(d_Rx+1) (Fig. 8b). With c the drive of C-1L and C-1R at Rx
  (equal there), p is unchanged when d_Rx differs from c; it drops by one when both
  are 0 and rises by one when both are 1: the correction that "changes the control
  signals of the capacitor sections". A step of p by one may switch several lines
  (a borrow or a carry through b_(x-1) .. b_0).

A comparator is any callable comparator(vin, node) -> bool array (True: decision 1,
VIN above the node). node is a Node (step, D, H, p, cL, cR, lines(), drive()).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from . import array as arr
from .array import VIN, VREF, VSS


@dataclass(frozen=True)
class Step:
    index: int        # decision number, 0 .. n+r-1
    kind: str         # "B" or "R"
    x: int            # the reference's step number; also the connectivity
    after: str        # kind of the step before: "S" (sampling), "B" or "R"

    @property
    def name(self) -> str:
        return f"{self.kind}{self.x}"

    @property
    def D(self) -> int:
        return 2 ** (self.x + 1)

    @property
    def joins(self) -> int | None:
        """Section that joins TOP0 at this step (Spx closes), or None."""
        if self.x == 0 or (self.kind == "B" and self.after == "R"):
            return None
        return self.x


def plan(n: int, r: int) -> tuple[Step, ...]:
    """Steps of the n-bit search with r redundant steps."""
    if not isinstance(n, (int, np.integer)) or n < 2:
        raise ValueError(f"n = {n!r}: need an integer >= 2")
    if not isinstance(r, (int, np.integer)) or not 0 <= r <= n - 2:
        raise ValueError(f"r = {r!r}: need 0 <= r <= n-2 = {n - 2}")
    steps = [Step(0, "B", 0, "S"), Step(1, "B", 1, "B")]
    for x in range(2, n):
        if x <= r + 1:
            steps.append(Step(len(steps), "R", x, "B"))
            steps.append(Step(len(steps), "B", x, "R"))
        else:
            steps.append(Step(len(steps), "B", x, "B"))
    return tuple(steps)


class Node:
    """Comparison node of one step for every input (vectorised)."""

    def __init__(self, n: int, step: Step, p, cL, cR):
        self.n, self.step = n, step
        self.p, self.cL, self.cR = p, cL, cR

    @property
    def D(self) -> int:
        return self.step.D

    @property
    def x(self) -> int:
        return self.step.x

    @property
    def H(self) -> np.ndarray:
        return 2 * self.p + self.cL + self.cR

    def lines(self) -> np.ndarray:
        """Line bits b_0 .. b_(x-1), shape (N, x), int8."""
        x = self.x
        if x == 0:
            return np.zeros((len(self.p), 0), dtype=np.int8)
        shifts = np.arange(x - 1, -1, -1, dtype=np.int64)
        return ((self.p[:, None] >> shifts) & 1).astype(np.int8)

    def drive(self, unjoined: str = "vin") -> np.ndarray:
        """Drive of every bottom-plate group, shape (N, G), values array.VSS, VREF,
        VIN. unjoined "vin": groups of sections not yet joined stay at VIN (the slice,
        architecture.md section 2). unjoined "lines": they follow the lines already
        set and stay at VIN on lines not yet set (the reference's bottom-plate lines
        shared across sections, section II.2)."""
        n, x = self.n, self.x
        N = len(self.p)
        sec = arr.section_of(n)
        line = arr.line_of(n)
        out = np.full((N, arr.n_groups(n)), VIN, dtype=np.int8)
        out[:, 0] = np.where(self.cL == 1, VREF, VSS)
        out[:, 1] = np.where(self.cR == 1, VREF, VSS)
        b = self.lines()
        for g in range(2, arr.n_groups(n)):
            j = line[g]
            if sec[g] <= x or (unjoined == "lines" and j < x):
                out[:, g] = np.where(b[:, j] == 1, VREF, VSS)
            elif unjoined not in ("vin", "lines"):
                raise ValueError(f"unjoined {unjoined!r}")
        return out


@dataclass
class Record:
    n: int
    r: int
    steps: tuple
    codes: np.ndarray                 # (N,)
    decisions: np.ndarray             # (N, S) int8
    H: np.ndarray = field(repr=False)          # (N, S)
    p: np.ndarray = field(repr=False)          # (N, S) line word at each step
    cL: np.ndarray = field(repr=False)         # (N, S)
    cR: np.ndarray = field(repr=False)         # (N, S)
    irregular: np.ndarray = field(repr=False)  # (N, S): +1 left, -1 right, 0

    def node(self, s: int) -> Node:
        return Node(self.n, self.steps[s], self.p[:, s], self.cL[:, s], self.cR[:, s])


def convert(n: int, r: int, vin, comparator, record: bool = True):
    """Convert every input of vin with the comparator. Returns a Record (record=True)
    or the codes alone (record=False)."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    if vin.ndim != 1:
        raise ValueError("vin must be one-dimensional")
    steps = plan(n, r)
    N, S = len(vin), len(steps)
    if record:
        rec = {k: np.zeros((N, S), dtype=np.int64) for k in ("H", "p")}
        for k in ("decisions", "cL", "cR", "irregular"):
            rec[k] = np.zeros((N, S), dtype=np.int8)
    p = np.zeros(N, dtype=np.int64)
    cL = np.zeros(N, dtype=np.int64)
    cR = np.ones(N, dtype=np.int64)
    all0 = np.ones(N, dtype=bool)
    all1 = np.ones(N, dtype=bool)
    d = None
    for st in steps:
        irr = None
        if st.index == 0:
            pass
        elif st.kind == "R":
            x = st.x
            left = all0            # every earlier decision 0 (then d = 0 too)
            right = all1
            p = 2 * p + d
            cL = np.where(left, 1, np.where(right, 0, d))
            cR = cL.copy()
            irr = left.astype(np.int8) - right.astype(np.int8)
        elif st.after == "R":
            h = 2 * p + cL + cR + 2 * d - 1
            p = (h - 1) // 2
            cL = np.zeros(N, dtype=np.int64)
            cR = np.ones(N, dtype=np.int64)
        else:                      # B1, or a binary step past the redundant ones
            p = 2 * p + d
            cL = np.zeros(N, dtype=np.int64)
            cR = np.ones(N, dtype=np.int64)
        node = Node(n, st, p, cL, cR)
        d = np.asarray(comparator(vin, node)).astype(np.int64)
        if d.shape != (N,):
            raise ValueError(f"comparator returned shape {d.shape} at {st.name}, expected ({N},)")
        all0 &= d == 0
        all1 &= d == 1
        if record:
            s = st.index
            rec["H"][:, s] = node.H
            rec["p"][:, s] = p
            rec["cL"][:, s] = cL
            rec["cR"][:, s] = cR
            rec["decisions"][:, s] = d
            if irr is not None:
                rec["irregular"][:, s] = irr
    codes = 2 * p + d              # = H_B(n-1) - 1 + d_B(n-1)
    if not record:
        return codes
    return Record(n, r, steps, codes, **rec)


# ---------------------------------------------------------------- comparators

def ideal(vref: float = 1.0):
    """Ideal comparator: 1 when VIN >= H/D VREF."""
    def cmp(vin, node):
        return vin * node.D >= node.H * vref
    return cmp


def threshold_errors(errors, vref: float = 1.0):
    """Comparator whose threshold at step s is H/D VREF + errors[s] (volts); errors is
    a sequence indexed by decision number, or a callable(step) -> float."""
    def cmp(vin, node):
        e = errors(node.step) if callable(errors) else errors[node.step.index]
        return vin >= node.H / node.D * vref + e
    return cmp


def weighted(weights, vin_weight=None, vref: float = 1.0, offset=None):
    """Comparator fed with capacitor weights: at connectivity x,
    V(TOP0) - VCM = sum_g weights[x, g] V_g - vin_weight[x] VIN (+ offset[x]), with V_g
    = VREF, 0 or VIN by the group's drive (groups of sections not yet joined at VIN);
    decision 1 when that is below 0 (VIN above the node).

    weights: shape (n, G), the weight of every group at TOP0 for each connectivity
    (array.weights_from_caps, or extracted: one AC run a connectivity). vin_weight:
    shape (n,); default sum_g weights[x, g], which is V(TOP0) - VCM =
    sum_g w_g (V_g - VIN). offset: shape (n,) volts, or None."""
    w = np.asarray(weights, dtype=float)
    n = w.shape[0]
    G = arr.n_groups(n)
    if w.shape != (n, G):
        raise ValueError(f"weights has shape {w.shape}, expected ({n}, {G})")
    vw = w.sum(axis=1) if vin_weight is None else np.asarray(vin_weight, dtype=float)
    off = np.zeros(n) if offset is None else np.asarray(offset, dtype=float)
    sec = arr.section_of(n)
    line = arr.line_of(n)
    # per connectivity: weight of each line over joined sections, of the VIN groups
    W = []
    U = np.zeros(n)
    for x in range(n):
        Wx = np.zeros(x)
        for g in range(2, G):
            if sec[g] <= x:
                Wx[line[g]] += w[x, g]
            else:
                U[x] += w[x, g]
        W.append(Wx)

    def cmp(vin, node):
        x = node.x
        v = vref * (node.cL * w[x, 0] + node.cR * w[x, 1])
        if x:
            v = v + vref * (node.lines() @ W[x])
        v = v + vin * (U[x] - vw[x]) + off[x]
        return v < 0
    return cmp


def forced(base, overrides: dict):
    """Wrap a comparator: at decision number s, overrides[s] = 0 or 1 forces that
    decision, "flip" inverts the base decision."""
    def cmp(vin, node):
        d = np.asarray(base(vin, node), dtype=bool)
        o = overrides.get(node.step.index)
        if o is None:
            return d
        if o == "flip":
            return ~d
        return np.full(d.shape, bool(o))
    return cmp


def sequence(decisions):
    """Comparator that replays a decision matrix (N, S), ignoring VIN."""
    dec = np.asarray(decisions)

    def cmp(vin, node):
        return dec[:, node.step.index].astype(bool)
    return cmp


def flip_at(base, s: int):
    """Base comparator with decision number s inverted (s < 0: none)."""
    return base if s < 0 else forced(base, {s: "flip"})


# ---------------------------------------------------------------- eqs. (3), (4), (6)

def tree_walk(n: int, r: int, decisions) -> tuple[np.ndarray, np.ndarray]:
    """Node numerators by eqs. (3) and (4) alone, from a decision matrix (N, S); the
    irregular rule by 'every earlier decision equal'. Returns (H (N, S), codes)."""
    steps = plan(n, r)
    dec = np.asarray(decisions, dtype=np.int64)
    N, S = dec.shape
    if S != len(steps):
        raise ValueError(f"{S} decisions a path, the plan has {len(steps)}")
    H = np.zeros((N, S), dtype=np.int64)
    h = np.ones(N, dtype=np.int64)
    for st in steps:
        s = st.index
        if s:
            d = dec[:, s - 1]
            sgn = 2 * d - 1                       # (-1)^(d+1)
            if st.kind == "R":
                h = 2 * h + 2 * sgn               # eq. (3), numerator over 2^(x+1)
                prev = dec[:, :s]
                h = np.where((prev == 0).all(axis=1), 2, h)
                h = np.where((prev == 1).all(axis=1), st.D - 2, h)
            elif st.after == "R":
                h = h + sgn                       # eq. (4)
            else:
                h = 2 * h + sgn                   # binary step
        H[:, s] = h
    return H, H[:, -1] - 1 + dec[:, -1]


def _irregular_flags(steps, dec):
    """L_i, R_i of eq. (6): 1 when step Ri visits the left (right) irregular node."""
    out = {}
    for st in steps:
        if st.kind == "R":
            prev = dec[:, : st.index]
            out[st.x] = ((prev == 0).all(axis=1).astype(np.int64),
                         (prev == 1).all(axis=1).astype(np.int64))
    return out


def _eq6(n, r, decisions, literal):
    steps = plan(n, r)
    dec = np.asarray(decisions, dtype=np.int64)
    byname = {st.name: st.index for st in steps}
    dB = lambda i: dec[:, byname[f"B{i}"]]
    dR = lambda i: dec[:, byname[f"R{i}"]]
    flags = _irregular_flags(steps, dec)
    code = sum(2 ** (n - 1 - i) * dB(i) for i in range(n))
    for i in range(2, r + 2):
        L, R = flags[i]
        if literal:
            # as the transcription prints it: L_i on the second sum, R_i on the third
            code = code + 2 ** (n - 1 - i) * (-1) ** (dB(i - 1) + 1 + L)
            code = code + 2 ** (n - 1 - i) * (-1) ** (dR(i) + 1 + R)
        else:
            code = code + 2 ** (n - 1 - i) * (-1) ** (dB(i - 1) + 1 + L + R)
            code = code + 2 ** (n - 1 - i) * (-1) ** (dR(i) + 1)
    return code


def eq6_code(n: int, r: int, decisions) -> np.ndarray:
    """Code by eq. (6), read as

        sum_{i=0}^{n-1} 2^(n-1-i) d_Bi
      + sum_{i=2}^{r+1} 2^(n-1-i) (-1)^(d_B(i-1) + 1 + L_i + R_i)
      + sum_{i=2}^{r+1} 2^(n-1-i) (-1)^(d_Ri + 1)

    The copy of the reference that the project holds prints R_i on the third sum and
    d_Bx in its exponent; eq6_literal_code keeps that reading, which misses on the
    example of Figs. 9 and 10. With r < n-2 the correction sums run over the redundant
    steps only; with r = n-2 the bound is the reference's n-1."""
    return _eq6(n, r, decisions, literal=False)


def eq6_literal_code(n: int, r: int, decisions) -> np.ndarray:
    """Eq. (6) with R_i on the third sum, (-1)^(d_Ri + 1 + R_i), as transcribed."""
    return _eq6(n, r, decisions, literal=True)


def all_paths(S: int) -> np.ndarray:
    """Every decision sequence of S decisions, shape (2^S, S), int8."""
    k = np.arange(2 ** S, dtype=np.int64)
    return ((k[:, None] >> np.arange(S - 1, -1, -1)) & 1).astype(np.int8)


def code_bits(code: int, n: int) -> str:
    return format(int(code), f"0{n}b")


# ---------------------------------------------------------------- descriptions

def _unchanged(x: int) -> str:
    if x <= 1:
        return ""
    if x == 2:
        return "; b_0 unchanged"
    return f"; b_0 .. b_{x - 2} unchanged"


def control_plan(n: int, r: int) -> list[dict]:
    """Per-step description of the capacitor control, for the FSM and the DAC driver
    logic: which sections are joined, which section joins, and the rule for C-1L, C-1R
    and the lines. Groups of sections not joined stay at VIN (the slice's drive)."""
    out = []
    for st in plan(n, r):
        x = st.x
        if st.index == 0:
            rule_c = "C-1L VSS, C-1R VREF"
            rule_p = "no line set"
        elif st.kind == "R":
            rule_c = ("C-1L = C-1R = d_B{0}; both VREF if every earlier decision is 0 "
                      "(left irregular node), both VSS if every earlier decision is 1 "
                      "(right irregular node)").format(x - 1)
            rule_p = f"b_{x - 1} = d_B{x - 1}" + _unchanged(x)
        elif st.after == "R":
            rule_c = "C-1L VSS, C-1R VREF"
            rule_p = (f"p := H_R{x}/2 - 1 + d_R{x}: unchanged when d_R{x} differs from the "
                      f"C-1L/C-1R drive at R{x}; p - 1 when both are 0, p + 1 when both "
                      f"are 1 (a borrow or carry may switch several lines)")
        else:
            rule_c = "C-1L VSS, C-1R VREF"
            rule_p = f"b_{x - 1} = d_B{x - 1}" + _unchanged(x)
        out.append(dict(step=st.name, index=st.index, kind=st.kind, x=x, D=st.D,
                        joins=st.joins, joined=list(range(0, x + 1)),
                        at_vin=list(range(x + 1, n)), c_rule=rule_c, line_rule=rule_p,
                        group_rule="group S_i.g_j (i <= x) at VREF when b_j = 1, else VSS"))
    return out


def drive_trace(rec: Record, k: int, unjoined: str = "vin") -> list[dict]:
    """Drive of every group at every step for input k of a Record."""
    names = [g.name for g in arr.groups(rec.n)]
    out = []
    for s, st in enumerate(rec.steps):
        node = rec.node(s)
        dr = node.drive(unjoined)[k]
        out.append(dict(step=st.name, H=int(rec.H[k, s]), D=st.D,
                        d=int(rec.decisions[k, s]), irregular=int(rec.irregular[k, s]),
                        drive={names[g]: arr.DRIVE_NAMES[int(dr[g])] for g in range(len(names))}))
    return out


def tree_nodes(n: int, r: int) -> list[dict]:
    """Every node of every step, by walking every decision sequence. One dict a step:
    step, D, nodes (sorted numerators), irregular (numerators of irregular nodes),
    children {H: (H after d=0, H after d=1)} (children of the last step: None)."""
    steps = plan(n, r)
    P = all_paths(len(steps))
    rec = convert(n, r, np.zeros(len(P)), sequence(P))
    out = []
    for s, st in enumerate(steps):
        H = rec.H[:, s]
        nodes = sorted(set(int(h) for h in H))
        irr = sorted(set(int(h) for h in H[rec.irregular[:, s] != 0]))
        children = {}
        if s + 1 < len(steps):
            for h in nodes:
                sel = H == h
                kids = []
                for d in (0, 1):
                    k = set(int(v) for v in rec.H[sel & (rec.decisions[:, s] == d), s + 1])
                    if len(k) != 1:
                        raise AssertionError(f"{st.name} node {h}, d={d}: children {k}")
                    kids.append(k.pop())
                children[h] = tuple(kids)
        out.append(dict(step=st.name, D=st.D, nodes=nodes, irregular=irr,
                        children=children or None))
    return out


def subtree_leaves(n: int, r: int, step: str, H: int) -> tuple[int, int]:
    """(lowest, highest) numerator of the last step reachable from node H of step."""
    steps = plan(n, r)
    s = [st.name for st in steps].index(step)
    P = all_paths(len(steps))
    rec = convert(n, r, np.zeros(len(P)), sequence(P))
    sel = rec.H[:, s] == H
    if not sel.any():
        raise ValueError(f"no node {H} at {step}")
    return int(rec.H[sel, -1].min()), int(rec.H[sel, -1].max())
