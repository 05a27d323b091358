# ==============================================================================
# comparator.py
# StrongARM comparator with PMOS input and offset trim
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass

from phoslice.layout.row import Dev, Unit
from phoslice.primitives.diffpair import MirroredPair

L_MIN = 0.13

# ---- Sizes -------------------------------------------------------------------
#
# The pair runs near moderate inversion on a two-finger tail, so that the trim step, the
# latch's share of the offset and the noise all scale with a small I/gm. The trim is a
# bank of minimum PMOS varactors on each integration node. A varactor's source and drain
# go to its trim bit on the DP side, and to VDD (half scale) or VSS on the DN side, so
# one code step moves one unit and both nodes carry the same 127 gates.

PAIR       = (1.00, 0.50, 4)     # W, L, fingers a side
TAIL       = (1.00, L_MIN, 2)    # W, L, fingers
LATCH_P    = 0.50
LATCH_N    = 0.50
RESET_IN   = 0.30                # reset of DP and DN
RESET_OUT  = 0.30                # reset of QP and QN
CLOCK_N    = 1.00                # CKB nand
CLOCK_P    = 1.00
LOGIC_N    = 0.15
LOGIC_P    = 0.30
GATE_N     = 0.30                # SR latch and VALID
GATE_P     = 0.60
VARACTOR   = (0.15, L_MIN)
TRIM_BITS  = 7


def comp_input() -> MirroredPair:
    """Input pair and tail of the comparator, a cell of its own for the noise testbench."""
    w, l, n = PAIR
    tail_w, tail_l, tail_n = TAIL
    return MirroredPair("comp_input", kind="p", w=w, l=l, units=n, tail_w=tail_w,
                    tail_l=tail_l, tail_units=tail_n, gate="TG")


@dataclass
class Comparator:
    name: str = "comparator"
    bits: int = TRIM_BITS

    @property
    def trim_ports(self) -> list[str]:
        return [f"TRIM{k}" for k in range(self.bits)]

    def ports(self) -> list[str]:
        return ["INP", "VCMP", "CLK", "PD", *self.trim_ports, "OUTP", "OUTN", "VALID",
                "VDD", "VSS"]

    # ---- Devices -------------------------------------------------------------

    def devices(self) -> dict[str, list[Unit]]:
        """Every device but comp_input, by group; QP rises when INP is above VCMP."""
        n, p = Dev("n", LOGIC_N, L_MIN), Dev("p", LOGIC_P, L_MIN)
        gate_n, gate_p = Dev("n", GATE_N, L_MIN), Dev("p", GATE_P, L_MIN)
        clock_n, clock_p = Dev("n", CLOCK_N, L_MIN), Dev("p", CLOCK_P, L_MIN)
        varactor = Dev("p", *VARACTOR)
        half = 2 ** (self.bits - 1)
        return {
            "latch_p": [Unit(Dev("p", LATCH_P, L_MIN), "xlpa", "QP", "QN", "DN"),
                        Unit(Dev("p", LATCH_P, L_MIN), "xlpb", "QN", "QP", "DP")],
            "latch_n": [Unit(Dev("n", LATCH_N, L_MIN), "xlna", "QP", "QN", "VSS"),
                        Unit(Dev("n", LATCH_N, L_MIN), "xlnb", "QN", "QP", "VSS")],
            "reset":   [Unit(Dev("n", RESET_IN, L_MIN), "xrdp", "DP", "CKB", "VSS"),
                        Unit(Dev("n", RESET_IN, L_MIN), "xrdn", "DN", "CKB", "VSS"),
                        Unit(Dev("n", RESET_OUT, L_MIN), "xrqp", "QP", "CKB", "VSS"),
                        Unit(Dev("n", RESET_OUT, L_MIN), "xrqn", "QN", "CKB", "VSS")],
            "clock_n": [Unit(n, "xenn", "ENB", "PD", "VSS"),
                        Unit(clock_n, "xckn1", "CKB", "CLK", "CK1"),
                        Unit(clock_n, "xckn2", "CK1", "ENB", "VSS")],
            "clock_p": [Unit(p, "xenp", "ENB", "PD", "VDD"),
                        Unit(clock_p, "xckp1", "CKB", "CLK", "VDD"),
                        Unit(clock_p, "xckp2", "CKB", "ENB", "VDD")],
            "invert":  [Unit(n, "xqpn", "QPB", "QP", "VSS"), Unit(p, "xqpp", "QPB", "QP", "VDD"),
                        Unit(n, "xqnn", "QNB", "QN", "VSS"), Unit(p, "xqnp", "QNB", "QN", "VDD")],
            "sr_n":    [Unit(gate_n, "xsrn1", "OUTP", "QPB", "SR1"),
                        Unit(gate_n, "xsrn2", "SR1", "OUTN", "VSS"),
                        Unit(gate_n, "xsrn3", "OUTN", "QNB", "SR2"),
                        Unit(gate_n, "xsrn4", "SR2", "OUTP", "VSS")],
            "sr_p":    [Unit(gate_p, "xsrp1", "OUTP", "QPB", "VDD"),
                        Unit(gate_p, "xsrp2", "OUTP", "OUTN", "VDD"),
                        Unit(gate_p, "xsrp3", "OUTN", "QNB", "VDD"),
                        Unit(gate_p, "xsrp4", "OUTN", "OUTP", "VDD")],
            "valid_n": [Unit(gate_n, "xvan1", "VALID", "QP", "VA1"),
                        Unit(gate_n, "xvan2", "VA1", "QN", "VSS"),
                        Unit(gate_n, "xvan3", "VALID", "QPB", "VA2"),
                        Unit(gate_n, "xvan4", "VA2", "QNB", "VSS")],
            "valid_p": [Unit(gate_p, "xvap1", "VALID", "QP", "VA3"),
                        Unit(gate_p, "xvap2", "VALID", "QN", "VA3"),
                        Unit(gate_p, "xvap3", "VA3", "QPB", "VDD"),
                        Unit(gate_p, "xvap4", "VA3", "QNB", "VDD")],
            "trim_p":  [Unit(varactor, f"xtp{k}_{j}", f"TRIM{k}", "DP", f"TRIM{k}")
                        for k in range(self.bits) for j in range(2 ** k)],
            "trim_n":  [Unit(varactor, f"xtn{j}", "VDD" if j < half else "VSS", "DN",
                             "VDD" if j < half else "VSS")
                        for j in range(2 * half - 1)],
        }

    def spice_params(self) -> dict:
        devices = [{"name": unit.name.upper(), "d": unit.d, "g": unit.g, "s": unit.s,
                    "b": "VDD" if unit.dev.kind == "p" else "VSS",
                    "model": "sg13_lv_pmos" if unit.dev.kind == "p" else "sg13_lv_nmos",
                    "w": f"{unit.dev.w:g}", "l": f"{unit.dev.l:g}"}
                   for group in self.devices().values() for unit in group]
        return {"name": self.name, "ports": " ".join(self.ports()), "devices": devices}


RINGS = {"comp_input": {"ntap": 1}}


def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    pair = comp_input()
    return {pair.name: (pair.cell, "comp_input", pair.spice_params())}
