# ==============================================================================
# decks.py
# Testbench decks of the assembled DAC
# ==============================================================================
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from phoslice.bench import sequence as seq
from phoslice.model import energy
from phoslice.primitives.mim_array import group_names

BITS      = 8
REDUNDANT = 6
LEAD_NS   = 20.0        # reset state ahead of the first sampling
HOLD_NS   = 5.0         # COL moves to the next input this long after DONE
LONG_NS   = 600.0       # sampling long enough to read the settled charge
SETTLE_NS = 15.0        # the DAC's budget a step
VCM       = 0.3
COMMAND   = "python3 -m phoslice.bench.decks"
BENCHES   = ("capdac_join", "capdac_charge", "capdac_reset", "capdac_sampling",
             "capdac_energy")

GROUPS = group_names(BITS)
TOPS   = [f"top{k}" for k in range(BITS)]
UNITS  = {f"top{k}": (2 if k == 0 else 2 ** k) for k in range(BITS)}


# ---- Timeline ----------------------------------------------------------------

@dataclass
class Conversion:
    code: int
    start: float        # ns, sampling begins
    sampling: float     # ns, VCM switches open this long after start
    done: float         # ns
    end: float          # ns, the next sampling begins
    steps: list         # search.Step of every decision
    step_start: list    # ns


def reset_state() -> list[seq.Event]:
    """VCM switches and every Sp closed, every bottom plate at VSS, sampler open."""
    events = [seq.Event(0.0, "SAMPLE", False), seq.Event(0.0, "VCMSW", True)]
    events += [seq.Event(0.0, f"SP{x}", True) for x in range(1, BITS)]
    for net, _, _ in GROUPS:
        events += [seq.Event(0.0, f"SEL_{net}", False), seq.Event(0.0, f"D_{net}", False)]
    return events


def timeline(codes, sampling=None, lead: float = LEAD_NS, last_sampling: bool = True):
    """Events of back-to-back conversions after a reset state, and their Conversions.
    sampling[k] stretches conversion k's sampling; last_sampling keeps the start of
    the sampling that follows the last conversion."""
    sampling = [seq.SAMPLE_NS] * len(codes) if sampling is None else list(sampling)
    if len(sampling) != len(codes):
        raise ValueError(f"{len(codes)} codes, {len(sampling)} sampling times")
    events = reset_state()
    conversions = []
    start = lead
    for k, (code, length) in enumerate(zip(codes, sampling)):
        if length < seq.SAMPLE_NS:
            raise ValueError(f"sampling of {length:g} ns is shorter than {seq.SAMPLE_NS:g} ns")
        found = seq.sequence(code, BITS, REDUNDANT)
        stretch = length - seq.SAMPLE_NS
        again = found.done + seq.RESET_NS + seq.STEP_NS
        last = k == len(codes) - 1
        for event in found.events:
            if event.time >= again and not (last and last_sampling):
                continue
            time = event.time + (stretch if event.time >= seq.SAMPLE_NS else 0.0)
            events.append(seq.Event(start + time, event.net, event.high))
        first = start + length + 2 * seq.OPEN_NS
        record = seq.path(BITS, REDUNDANT, code)
        conversions.append(Conversion(code, start, length, start + found.done + stretch,
                                      start + again + stretch, list(record.steps),
                                      [first + s * seq.STEP_NS for s in range(len(record.steps))]))
        start += again + stretch
    return events, conversions


def sources(events, prefix: str = "") -> str:
    ordered = sorted(events, key=lambda event: event.time)
    level, kept = {}, []
    for event in ordered:
        if level.get(event.net) != event.high:
            kept.append(event)
            level[event.net] = event.high
    return seq.pwl(seq.Sequence(-1, [], kept, 0.0, 0.0), prefix=prefix)


def held_at_vin(events) -> list[seq.Event]:
    """Every SEL high for the whole run, so every bottom plate stays on the VIN line."""
    kept = [event for event in events if not event.net.startswith("SEL_")]
    return kept + [seq.Event(0.0, f"SEL_{net}", True) for net, _, _ in GROUPS]


def level(code: int) -> str:
    return f"{{vref*{(code + 0.5) / 2 ** BITS:.10g}}}"


def input_source(name: str, node: str, conversions) -> str:
    """COL at each conversion's input, moving HOLD_NS after the DONE before it."""
    points = ["0", level(conversions[0].code)]
    for before, after in zip(conversions, conversions[1:]):
        time = before.done + HOLD_NS
        points += [f"{time:g}n", level(before.code), f"{time + seq.EDGE_NS:g}n", level(after.code)]
    return f"{name} {node} 0 pwl({' '.join(points)})\n"


# ---- Deck text ---------------------------------------------------------------

def dut(col: str = "col", vin: str = "vin") -> str:
    ports = [col, vin, "sample"] + [f"sp{x}" for x in range(1, BITS)] + ["vcmsw"]
    ports += [f"{kind}_{net.lower()}" for net, _, _ in GROUPS for kind in ("sel", "d")]
    ports += TOPS + ["vcm", "vr", "vdd", "0"]
    lines, line = [], "Xdut"
    for port in ports:
        if len(line) + len(port) + 1 > 88:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line + " capdac")
    return "\n".join(lines) + "\n"


def header(name: str, title: str, description: str) -> str:
    rule = "* " + "=" * 77
    return (f"* {name}: {title} (generated by {COMMAND}, not edited by hand)\n"
            f"{rule}\n* {name}.sp\n* {description}\n{rule}\n")


SUPPLIES = f"""\
.param vcm = {VCM}

* The stacked pull-downs of the drivers leave inner nodes that only femtoamperes
* define at ss_cold, where the time step then crawls. 1 TOhm from every node to
* ground lets it run; its picoamperes move no figure of this bench.
.option rshunt=1e12

* KLU solves the extracted netlist of capdac, with its ten thousand resistors, about
* seven times faster than ngspice's default solver.
.option klu

Vdd vdd 0 {{vdd}}
Vref vr 0 {{vref}}
Vlsb lsb 0 {{vref / 256}}
"""
STEADY_VCM = "Vcm vcm 0 {vcm}\n"


def section(title: str) -> str:
    text = f"* ---- {title} "
    return "\n" + text + "-" * (79 - len(text)) + "\n"


def worst(target: str, value: str, larger: bool = True) -> str:
    sign = "gt" if larger else "lt"
    other = "le" if larger else "ge"
    return (f"let {target} = ({value} {sign} {target}) * {value} "
            f"+ ({value} {other} {target}) * {target}\n")


def settle_lines(name: str, node: str, start: float, end: float) -> str:
    """Time from start (ns) to the last crossing of 0.5 LSB about the level at end."""
    return (f"meas tran fin_{name} find {node} at={end:g}n\n"
            f"let err_{name} = abs({node} - fin_{name})\n"
            f"meas tran last_{name} when err_{name}=half cross=last from={start:g}n to={end:g}n\n"
            f"let t_{name} = (last_{name} - {start:g}n) * 1e9\n")


def step_name(step) -> str:
    return step.name.lower()


# ---- capdac_join -------------------------------------------------------------

JOIN_CODES = (63, 127, 128, 192)
DRIVER_GROUPS = (("b7_0", 64), ("b7_3", 8))


def capdac_join() -> str:
    events, conversions = timeline(JOIN_CODES, last_sampling=False)
    hold = conversions[-1].done + seq.RESET_NS + 10.0
    rise = hold + 10.0
    fall = rise + 25.0
    stop = fall + 25.0
    for net, _, _ in GROUPS:
        events += [seq.Event(rise, f"D_{net}", True), seq.Event(fall, f"D_{net}", False)]

    text = header("capdac_join", "worst join (R7) and group-driver steps inside capdac",
                  "R7 join settling and driver steps of the assembled DAC")
    text += f"""\
* Conversions of codes {', '.join(str(code) for code in JOIN_CODES)} from the control sequence, COL from an ideal
* source at each code's centre. At R7, Sp7 joins section 7 to the joined top plates
* and section 7 leaves VIN 1 ns later; TOP0 and TOP7 must come within 0.5 LSB of their
* level at the end of the step within {SETTLE_NS:g} ns of the step's start.
*
* After the last reset every group steps from VSS to VREF and back. Bench switches then
* hold the eight top-plate ports at VCM, the drivers' worst load, because the VCM
* switches of the cell are sized for sampling and let the top plates follow so many
* bottom plates.
"""
    text += SUPPLIES + STEADY_VCM
    text += input_source("Vcol", "col", conversions)
    text += f"Vhold hold 0 pwl(0 0 {hold:g}n 0 {hold + seq.EDGE_NS:g}n 1)\n"
    text += ".model shold sw vt=0.5 vh=0.1 ron=1 roff=1e12\n"
    text += "".join(f"Shold{k} {top} vcm hold 0 shold\n" for k, top in enumerate(TOPS))
    text += section("Control lines")
    text += f"* from {seq.__name__} as composed by {COMMAND}\n"
    text += sources(events)
    text += section("DAC")
    text += dut()

    text += section("Analyses")
    text += f".control\ntran 0.1n {stop:g}n 0 0.2n\nlet half = v(lsb)[0] / 2\nlet join_worst = 0\n"
    for conversion in conversions:
        index = [step.name for step in conversion.steps].index(f"R{BITS - 1}")
        start = conversion.step_start[index]
        end = start + seq.STEP_NS - 0.5
        for top in ("top0", "top7"):
            name = f"{top}_{conversion.code}"
            text += settle_lines(name, f"v({top})", start, end)
            text += f'echo "join_{name}_ns = $&t_{name}"\n'
            text += worst("join_worst", f"t_{name}")
    text += 'echo "join_worst_ns = $&join_worst"\n'

    text += "let hi = v(vr)[0] - half\nlet lo = half\nlet driver_worst = 0\n"
    for net, units in DRIVER_GROUPS:
        node = f"v(xdut.{net})"
        text += (f"meas tran tr_{net} when {node}=hi cross=last from={rise:g}n to={fall:g}n\n"
                 f"meas tran tf_{net} when {node}=lo cross=last from={fall:g}n to={stop:g}n\n"
                 f"let rise_{net} = (tr_{net} - {rise + seq.EDGE_NS / 2:g}n) * 1e9\n"
                 f"let fall_{net} = (tf_{net} - {fall + seq.EDGE_NS / 2:g}n) * 1e9\n"
                 f'echo "driver_rise_{units}cu_ns = $&rise_{net}"\n'
                 f'echo "driver_fall_{units}cu_ns = $&fall_{net}"\n')
        text += worst("driver_worst", f"rise_{net}") + worst("driver_worst", f"fall_{net}")
    text += 'echo "driver_worst_ns = $&driver_worst"\n.endc\n.end\n'
    return text


# ---- capdac_charge -----------------------------------------------------------

CHARGE_CODES = (63, 192)
SHIFT_V      = 0.05     # VCM of the third conversion, above its own level
SHIFTED      = "shift"
CHARGE_LEAD  = 80.0     # reset state that holds the VCM step of the capacitance reading
VCM_STEP     = (10.0, 45.0)


def capdac_charge() -> str:
    codes = CHARGE_CODES + (CHARGE_CODES[0],)
    events, conversions = timeline(codes, lead=CHARGE_LEAD)
    events = held_at_vin(events)
    stop = conversions[-1].end - 1.0
    moved = conversions[-2].done + HOLD_NS
    step_in = conversions[0].done + HOLD_NS
    up, down = VCM_STEP
    labels = [str(code) for code in CHARGE_CODES] + [SHIFTED]

    text = header("capdac_charge", "top-plate offset of every step, bottom plates held",
                  "Switch charge of every step on the top plates of capdac")
    text += f"""\
* The control sequences of codes {' and '.join(str(code) for code in CHARGE_CODES)} run with every SEL held high and the VIN
* line held by an ideal source at the code's centre, so no bottom plate moves and
* every change of a top plate is charge from the VCM, series and sampling switches.
* The charge that a step adds is the change of sum(units_k V(TOPk)) over the step, in
* Cu VREF, which is 1 LSB of the whole array. The reference level is read just before
* the VCM switches open.
*
* With the bottom plates held, every top plate sits near VCM at each join, whatever
* the path. A third conversion, code {CHARGE_CODES[0]} again with VCM {SHIFT_V * 1e3:g} mV higher, gives how each
* step's charge follows the level of the top plates.
*
* The sum counts the units alone. The wiring and the flank loads of the extracted top
* plates hold charge as well, so two readings scale the offset after B7 to the input.
* A {SHIFT_V * 1e3:g} mV step of VCM in the reset state, every switch closed, gives the top plates'
* whole capacitance, and the step of the held VIN line between the first two codes
* gives their capacitance to the bottom plates.
"""
    text += SUPPLIES
    shifted = f"{{vcm + {SHIFT_V:g}}}"
    text += (f"Vcm vcm 0 pwl(0 {{vcm}} {up:g}n {{vcm}} {up + seq.EDGE_NS:g}n {shifted} "
             f"{down:g}n {shifted} {down + seq.EDGE_NS:g}n {{vcm}} "
             f"{moved:g}n {{vcm}} {moved + seq.EDGE_NS:g}n {shifted})\n")
    text += input_source("Vin", "vin", conversions)
    text += section("Control lines")
    text += f"* from {seq.__name__} as composed by {COMMAND}, every SEL held high\n"
    text += sources(events)
    text += section("DAC")
    text += dut(col="vin")

    text += section("Analyses")
    text += f".control\ntran 0.1n {stop:g}n 0 0.5n\nlet vref = v(vr)[0]\n"
    for label, conversion in zip(labels, conversions):
        reads = [("ref", conversion.start + conversion.sampling - 1.0)]
        reads += [(step_name(step), time + seq.STEP_NS - 0.5)
                  for step, time in zip(conversion.steps, conversion.step_start)]
        for name, time in reads:
            for top in TOPS:
                text += f"meas tran v_{top}_{label}_{name} find v({top}) at={time:g}n\n"
            total = " + ".join(f"{UNITS[top]} * v_{top}_{label}_{name}" for top in TOPS)
            text += f"let q_{label}_{name} = {total}\n"
        previous = "ref"
        for step in conversion.steps:
            name = step_name(step)
            text += (f"let dq = (q_{label}_{name} - q_{label}_{previous}) / vref\n"
                     f"let v0 = (v_top0_{label}_{name} - v_top0_{label}_ref) * 1e3\n"
                     f'echo "charge_{label}_{name}_lsb = $&dq"\n'
                     f'echo "top0_{label}_{name}_mv = $&v0"\n')
            previous = name
        text += (f"let total = (q_{label}_{previous} - q_{label}_ref) / vref\n"
                 f'echo "charge_{label}_total_lsb = $&total"\n')

    end_up = down - 1.0
    end_down = conversions[0].start - 1.0
    text += f"""\
meas tran q_up integ i(Vcm) from={up - 1.0:g}n to={end_up:g}n
meas tran q_down integ i(Vcm) from={end_up:g}n to={end_down:g}n
meas tran q_in integ i(Vcm) from={step_in - 1.0:g}n to={step_in + 40.0:g}n
meas tran vin_before find v(vin) at={step_in - 1.0:g}n
meas tran vin_after find v(vin) at={step_in + 40.0:g}n
let top_f = (abs(q_up) + abs(q_down)) / 2 / {SHIFT_V:g}
let units_f = abs(q_in) / abs(vin_after - vin_before)
let top_pf = top_f * 1e12
let units_pf = units_f * 1e12
let scale = top_f / units_f
echo "top_capacitance_pf = $&top_pf"
echo "units_capacitance_pf = $&units_pf"
echo "top_to_units = $&scale"
"""
    last = step_name(conversions[0].steps[-1])
    for code in CHARGE_CODES:
        text += (f"let offset = (v_top0_{code}_{last} - v_top0_{code}_ref) * scale / (vref / 256)\n"
                 f'echo "offset_{code}_lsb = $&offset"\n')
    text += ".endc\n.end\n"
    return text


def steady_body(events, conversions) -> str:
    """Supplies at a steady VCM, COL from an ideal source, the control lines and the DAC."""
    text = SUPPLIES + STEADY_VCM
    text += input_source("Vcol", "col", conversions)
    text += section("Control lines")
    text += f"* from {seq.__name__} as composed by {COMMAND}\n"
    text += sources(events)
    text += section("DAC")
    return text + dut()


# ---- capdac_reset ------------------------------------------------------------

RESET_CODES = (255, 0)


def capdac_reset() -> str:
    events, conversions = timeline(RESET_CODES)
    stop = conversions[-1].end + 1.0

    text = header("capdac_reset", "top-plate extremes over a conversion and its reset",
                  "Top-plate voltages of capdac from sampling to the next sampling")
    text += f"""\
* Conversions of codes {' and '.join(str(code) for code in RESET_CODES)} from the control sequence, with its reset at DONE (VCM
* switches and every Sp closed, then every bottom plate to VSS), COL from an ideal
* source. The extremes of the eight top plates are taken over each window from the
* start of sampling to the start of the next one.
"""
    text += steady_body(events, conversions)

    text += section("Analyses")
    text += (f".control\ntran 0.1n {stop:g}n 0 0.5n\nlet vdd = v(vdd)[0]\n"
             "let low_all = 10\nlet high_all = -10\n")
    for conversion in conversions:
        code = conversion.code
        window = f"from={conversion.start:g}n to={conversion.end:g}n"
        text += f"let low_{code} = 10\nlet high_{code} = -10\n"
        for top in TOPS:
            text += (f"meas tran min_{top}_{code} min v({top}) {window}\n"
                     f"meas tran max_{top}_{code} max v({top}) {window}\n")
            text += worst(f"low_{code}", f"min_{top}_{code}", larger=False)
            text += worst(f"high_{code}", f"max_{top}_{code}")
        text += (f'echo "top_min_{code}_v = $&low_{code}"\n'
                 f'echo "top_max_{code}_v = $&high_{code}"\n')
        text += worst("low_all", f"low_{code}", larger=False) + worst("high_all", f"high_{code}")
    text += ("let margin_low = low_all + 0.3\nlet margin_high = vdd + 0.3 - high_all\n"
             'echo "top_min_v = $&low_all"\necho "top_max_v = $&high_all"\n'
             'echo "margin_below_v = $&margin_low"\necho "margin_above_v = $&margin_high"\n'
             ".endc\n.end\n")
    return text


# ---- capdac_sampling ---------------------------------------------------------

SAMPLING_CODES = (255, 0, 255)


def capdac_sampling() -> str:
    events, conversions = timeline(SAMPLING_CODES, sampling=[seq.SAMPLE_NS, LONG_NS, LONG_NS])
    first, low, high = conversions
    stop = high.start + LONG_NS - 1.0
    to_low = first.start + first.sampling + 2 * seq.OPEN_NS + 10.0
    to_high = low.start + low.sampling + 2 * seq.OPEN_NS + 10.0

    text = header("capdac_sampling", "sampling through the sampler after the reset",
                  "Sampled charge of capdac from the pixel follower")
    text += f"""\
* The pixel follower (hv NMOS 1 x 0.5 um from a 3.3 V pixel supply) drives COL with
* ccol 2 pF and 20 uA through colsink_mirror. Code {first.code} is converted, then code {low.code} is
* sampled after the reset, converted, and code {high.code} sampled after its reset. COL moves
* to the next input 10 ns after the sampler opens. Each of the two samplings lasts
* {LONG_NS:g} ns, so that the charge that VCM gives the top plates at its end is the settled
* charge. Its error is taken over the array's capacitance, read from the sampling of
* code {high.code} as the charge over VIN, because the reset leaves every bottom plate at VSS.
*
* The run starts at code {first.code}'s input. At ss_cold the sink's gate switch barely
* conducts, so the mirror gate keeps the level of the operating point, and that point
* must be the one that the DC search for the upper input used.
"""
    text += SUPPLIES + STEADY_VCM
    text += f"""\
Vpix pix 0 3.3
Vglow glow 0 1.0
Vghigh ghigh 0 2.0
Vwin win 0 pwl(0 1 {to_low:g}n 1 {to_low + seq.EDGE_NS:g}n 0 {to_high:g}n 0 {to_high + seq.EDGE_NS:g}n 1)
Bgate gpix 0 v = v(glow) + (v(ghigh) - v(glow)) * v(win)
Xpf pix gpix col 0 sg13_hv_nmos w=1u l=0.5u
Ccol col 0 2p
Ib vdd ibias 20u
Vpd pd 0 0
Xsink ibias col pd vdd 0 colsink_mirror
"""
    text += section("Control lines")
    text += f"* from {seq.__name__} as composed by {COMMAND}\n"
    text += sources(events)
    text += section("DAC")
    text += dut()

    window_high = (high.start - 0.5, high.start + high.sampling - 1.0)
    window_low = (low.start - 0.5, low.start + low.sampling - 1.0)
    text += section("Analyses")
    text += f"""\
.control
dc Vghigh 0 3.3 0.005
let target_low = v(vr)[0] * {(low.code + 0.5) / 2 ** BITS:.10g}
let target_high = v(vr)[0] * {(high.code + 0.5) / 2 ** BITS:.10g}
meas dc g_low when v(col)=$&target_low
meas dc g_high when v(col)=$&target_high
alter Vglow dc = g_low
alter Vghigh dc = g_high
tran 0.1n {stop:g}n 0 0.5n
let lsb = v(lsb)[0]
let half = lsb / 2
let q = integ(i(Vcm))
meas tran q0_high find q at={window_high[0]:g}n
meas tran q1_high find q at={window_high[1]:g}n
meas tran v1_high find v(vin) at={window_high[1]:g}n
let c_array = abs(q1_high - q0_high) / v1_high
let c_array_pf = c_array * 1e12
echo "array_pf = $&c_array_pf"
meas tran q0_low find q at={window_low[0]:g}n
meas tran q1_low find q at={window_low[1]:g}n
let worst_ns = 0
let worst_lsb = 0
"""
    for name, conversion, (begin, end) in (("high", high, window_high), ("low", low, window_low)):
        start = conversion.start
        text += f"""\
let err_{name} = abs(q - q1_{name}) / c_array
meas tran last_{name} when err_{name}=half cross=last from={start:g}n to={end:g}n
meas tran e250_{name} find err_{name} at={start + seq.SAMPLE_NS:g}n
let t_{name} = (last_{name} - {start:g}n) * 1e9
let e_{name} = e250_{name} / lsb
meas tran col_{name} find v(col) at={end:g}n
meas tran pix_{name} find i(Vpix) at={end:g}n
let pix_{name}_ua = -pix_{name} * 1e6
echo "sampling_{conversion.code}_ns = $&t_{name}"
echo "error_250ns_{conversion.code}_lsb = $&e_{name}"
echo "col_{conversion.code}_v = $&col_{name}"
echo "follower_{conversion.code}_ua = $&pix_{name}_ua"
"""
        text += worst("worst_ns", f"t_{name}") + worst("worst_lsb", f"e_{name}")
    text += ('echo "sampling_worst_ns = $&worst_ns"\n'
             'echo "error_250ns_worst_lsb = $&worst_lsb"\n.endc\n.end\n')
    return text


# ---- capdac_energy -----------------------------------------------------------

ENERGY_CODES = (63, 192)


def model_energy_cu(code: int) -> float:
    """VREF energy of the model's slice drive at the code's centre, in Cu VREF^2."""
    e_ref, _ = energy.js_array(BITS, REDUNDANT, "vin", vin=[(code + 0.5) / 2 ** BITS])
    return float(e_ref[0])


def capdac_energy() -> str:
    events, conversions = timeline(ENERGY_CODES)
    stop = conversions[-1].end + 0.5

    text = header("capdac_energy", "supply energy of one conversion",
                  "VREF, VCM and VDD energy of capdac against the model")
    text += f"""\
* Conversions of codes {' and '.join(str(code) for code in ENERGY_CODES)} from the control sequence, each from the start of its
* sampling, with the array in its reset state, to the start of the next sampling. COL
* comes from an ideal source and is not counted. The model's VREF energy for the same
* switching (phoslice.model.energy.js_array with the slice's drive, in Cu VREF^2) is
* scaled by the array's mean unit. The charge that VCM gives the top plates while
* sampling, taken as the difference between the two inputs, measures that unit
* without the switches' own charge.
"""
    text += steady_body(events, conversions)

    text += section("Analyses")
    text += (f".control\ntran 0.1n {stop:g}n 0 0.5n\n"
             "let vref = v(vr)[0]\nlet vdd = v(vdd)[0]\nlet vcm = v(vcm)[0]\n"
             "let p_vref = -vref * i(Vref)\nlet p_vdd = -vdd * i(Vdd)\nlet p_vcm = -vcm * i(Vcm)\n")
    for code in ENERGY_CODES:
        text += f"let model_{code}_cu = {model_energy_cu(code):.6f}\n"
    for conversion in conversions:
        code = conversion.code
        sampled = conversion.start + conversion.sampling - 0.5
        text += (f"meas tran q_{code} integ i(Vcm) from={conversion.start:g}n to={sampled:g}n\n"
                 f"meas tran vin_{code} find v(vin) at={sampled:g}n\n")
    low, high = ENERGY_CODES
    text += (f"let unit = abs(q_{high} - q_{low}) / abs(vin_{high} - vin_{low}) / 256\n"
             "let unit_ff = unit * 1e15\n"
             'echo "unit_ff = $&unit_ff"\n')
    for conversion in conversions:
        code = conversion.code
        window = f"from={conversion.start:g}n to={conversion.end:g}n"
        text += f"""\
meas tran e_vref_{code} integ p_vref {window}
meas tran e_vdd_{code} integ p_vdd {window}
meas tran e_vcm_{code} integ p_vcm {window}
let vref_fj = e_vref_{code} * 1e15
let vdd_fj = e_vdd_{code} * 1e15
let vcm_fj = e_vcm_{code} * 1e15
let total_fj = vref_fj + vdd_fj + vcm_fj
let model_fj = model_{code}_cu * unit * vref * vref * 1e15
let ratio = vref_fj / model_fj
echo "e_vref_{code}_fj = $&vref_fj"
echo "e_vdd_{code}_fj = $&vdd_fj"
echo "e_vcm_{code}_fj = $&vcm_fj"
echo "e_total_{code}_fj = $&total_fj"
echo "model_vref_{code}_fj = $&model_fj"
echo "vref_to_model_{code} = $&ratio"
"""
    text += ".endc\n.end\n"
    return text


# ---- Command -----------------------------------------------------------------

WRITERS = {"capdac_join": capdac_join, "capdac_charge": capdac_charge,
           "capdac_reset": capdac_reset, "capdac_sampling": capdac_sampling,
           "capdac_energy": capdac_energy}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="phoslice.bench.decks",
                                     description="Testbench decks of the assembled DAC")
    parser.add_argument("--out", default="benches")
    parser.add_argument("--check", action="store_true",
                        help="compare the decks in --out with the generated ones")
    parser.add_argument("bench", nargs="*", help=f"any of {', '.join(BENCHES)}; all by default")
    args = parser.parse_args(argv)
    names = args.bench or list(BENCHES)
    unknown = [name for name in names if name not in WRITERS]
    if unknown:
        print(f"decks: no bench {unknown[0]}", file=sys.stderr)
        return 1
    stale = []
    for name in names:
        path = Path(args.out) / f"{name}.sp"
        text = WRITERS[name]()
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(str(path))
            continue
        path.write_text(text)
        print(f"decks: wrote {path}")
    for path in stale:
        print(f"decks: {path} differs from the generated deck", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
