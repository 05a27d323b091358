# ==============================================================================
# test_netcap.py
# Wiring-capacitance reader on small extracted netlists
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from phoslice.bench.netcap import main

CELL = Path(__file__).parent / "cases" / "netcap" / "mim_switch.spice"
SUBCKT = ".subckt mim_switch TOP BOT G VSS"
ENDS = ".ends mim_switch"
CW1 = "Cw1 TOP VSS 0.5f"
RSUB = "Rsubstrate untied_substrate 0 1m"
RFLOAT = "Rfloat0 untied_substrate 0 1e15"
TOP_LINE = "TOP_wiring_fF = 0.970   (VSS 0.600, untied_substrate 0.250, BOT 0.120)"


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def refused(capsys, *argv, match):
    code, lines, err = run(capsys, *argv)
    assert code != 0, lines
    assert lines == []
    assert err.startswith("netcap: ") and match in err, err


def variant(tmp_path, old, new):
    """The test cell with its line `old` replaced by the lines of `new`."""
    lines = CELL.read_text().splitlines()
    assert lines.count(old) == 1
    index = lines.index(old)
    lines[index:index + 1] = new.split("\n")
    path = tmp_path / "variant.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def star(tmp_path, couplings):
    """A cell whose net HUB couples to each named net by the value given in fF."""
    lines = ["* star", f".subckt star HUB {' '.join(net for net, _ in couplings)}"]
    lines += [f"Cw{n} HUB {net} {amount}f" for n, (net, amount) in enumerate(couplings)]
    path = tmp_path / "star.spice"
    path.write_text("\n".join(lines + [".ends star", ""]))
    return path


# ---- Hand calculation --------------------------------------------------------

def test_hand_calculation(capsys):
    # TOP: 0.12 to BOT, 0.50 + 0.10 to VSS and 0.25 to the substrate, 0.970 fF
    # BOT: 0.12 to TOP and 0.4991 to the substrate, 0.619 fF
    code, lines, err = run(capsys, CELL, "TOP", "BOT")
    assert (code, err) == (0, "")
    assert lines == [TOP_LINE, "BOT_wiring_fF = 0.619   (untied_substrate 0.499, TOP 0.120)"]


def test_net_without_capacitance_prints_zero(capsys):
    code, lines, _ = run(capsys, CELL, "G", "0")
    assert code == 0
    assert lines == ["G_wiring_fF = 0.000   (no extracted capacitance on this net)",
                     "0_wiring_fF = 0.000   (no extracted capacitance on this net)"]


def test_command_exit_codes():
    command = [sys.executable, "-m", "phoslice.bench.netcap", str(CELL)]
    clean = subprocess.run(command + ["TOP"], capture_output=True, text=True, timeout=60)
    assert (clean.returncode, clean.stdout, clean.stderr) == (0, TOP_LINE + "\n", "")
    unknown = subprocess.run(command + ["TOP9"], capture_output=True, text=True, timeout=60)
    assert unknown.returncode == 1 and unknown.stdout == ""
    assert "TOP9 is not a net of mim_switch" in unknown.stderr


# ---- Values ------------------------------------------------------------------

@pytest.mark.parametrize("text", ["0.5f", "5e-16", "5E-16", ".5f", "+0.5f", "0.5fF", "0.5F",
                                  "0.0005p", "0.5e-3pF", "500a", "5e-10u"])
def test_value_notations(capsys, tmp_path, text):
    netlist = variant(tmp_path, "Cw1 TOP VSS 0.5f", f"Cw1 TOP VSS {text}")
    assert run(capsys, netlist, "TOP")[:2] == (0, [TOP_LINE])


def test_value_just_above_zero_is_read(capsys, tmp_path):
    netlist = variant(tmp_path, "Cw1 TOP VSS 0.5f", "Cw1 TOP VSS 1e-30")
    code, lines, _ = run(capsys, netlist, "TOP")
    assert code == 0
    assert lines == ["TOP_wiring_fF = 0.470   (untied_substrate 0.250, BOT 0.120, VSS 0.100)"]


@pytest.mark.parametrize("text, match", [
    ("0",        "not positive"),
    ("0.0f",     "not positive"),
    ("-0",       "not positive"),
    ("-0.5f",    "not positive"),
    ("-1e-30",   "not positive"),
    ("0.5x",     "not a number"),
    ("0.5ffF",   "not a number"),
    ("abc",      "not a number"),
    ("nan",      "not a number"),
    ("1e999",    "not a finite number"),
    ("0.5 f",    "name, two nets and a value"),
    ("{cw}",     "not a number"),
])
def test_bad_values_are_refused(capsys, tmp_path, text, match):
    netlist = variant(tmp_path, "Cw1 TOP VSS 0.5f", f"Cw1 TOP VSS {text}")
    refused(capsys, netlist, "TOP", match=match)


# ---- Cards -------------------------------------------------------------------

FIELDS = "name, two nets and a value"
DEVICE = "unreadable device card"
OUTSIDE = "outside the .subckt"
ORPHAN = "continuation line follows no card"

#----------------------------------------------------------------

def test_continued_subckt_line_is_read(capsys, tmp_path):
    netlist = variant(tmp_path, SUBCKT, ".subckt mim_switch TOP BOT\n+ G VSS")
    assert run(capsys, netlist, "TOP", "G")[:2] == (
        0, [TOP_LINE, "G_wiring_fF = 0.000   (no extracted capacitance on this net)"])


@pytest.mark.parametrize("old, new, match", [
    # includes and hierarchy
    pytest.param(SUBCKT, f".include models.spice\n{SUBCKT}", ".include is refused", id="include"),
    pytest.param(ENDS, f".lib cornerMOSlv.lib mos_tt\n{ENDS}", ".lib is refused", id="lib"),
    pytest.param(ENDS, f".INCLUDE wires.spice\n{ENDS}", ".INCLUDE is refused", id="include_upper_case"),
    pytest.param(SUBCKT, f".subckt inner A B\nCw0 A B 1f\n.ends inner\n{SUBCKT}\nX9 TOP BOT inner",
                 "second .subckt", id="subckt_before"),
    pytest.param(ENDS, f"{ENDS}\n.subckt inner A B\nCw0 A B 1f\n.ends inner", "second .subckt",
                 id="subckt_after"),
    pytest.param(ENDS, f"X9 TOP BOT mim_switch\n{ENDS}", "instance of mim_switch itself",
                 id="instance_of_itself"),

    # capacitor cards
    pytest.param(CW1, f"{CW1} m=2", FIELDS, id="multiplier"),
    pytest.param(CW1, "Cw1 TOP VSS 0.25f m=2", FIELDS, id="multiplier_half"),
    pytest.param(CW1, f"{CW1}\n+ m=2", FIELDS, id="multiplier_continued"),
    pytest.param(CW1, f"{CW1} $ **FLOATING", FIELDS, id="trailing_comment"),
    pytest.param(CW1, "Cw1 TOP VSS", FIELDS, id="cut_short"),
    pytest.param(CW1, f"{CW1}\n{CW1}", "also on line 7", id="repeated_name"),
    pytest.param(CW1, f"{CW1}\nCW1 TOP VSS 0.5f", "also on line 7", id="repeated_name_case"),
    pytest.param(CW1, "Cw1 TOP TOP 0.5f", "to itself", id="to_itself"),
    pytest.param(CW1, "Cw1 TOP vss 0.5f", "differ only in case", id="net_case"),

    # resistor cards
    pytest.param(RSUB, "Rw0 TOP BOT 12.5", "resistor between nets TOP and BOT", id="wire_resistor"),
    pytest.param(RSUB, "Rtie0 BOT VSS 1m", "resistor between nets BOT and VSS", id="port_tie"),
    pytest.param(RSUB, "Rsubstrate 0 0 1m", "resistor between nets 0 and 0", id="ground_to_ground"),
    pytest.param(RFLOAT, "Rfloat0 untied_substrate 0", FIELDS, id="resistor_cut_short"),
    pytest.param(RFLOAT, "Rfloat0 untied_substrate 0 -1e15", "not positive", id="resistor_negative"),

    # device cards
    pytest.param(ENDS, f"X9\n{ENDS}", DEVICE, id="device_bare"),
    pytest.param(ENDS, f"X9 cap_cmim l=2u w=2u\n{ENDS}", DEVICE, id="device_no_node"),
    pytest.param(ENDS, f"X9 TOP BOT cap_cmim l=2u w=2u stray\n{ENDS}", DEVICE, id="device_stray_word"),
    pytest.param(ENDS, f"X9 TOP BOT cap_cmim l = 2u\n{ENDS}", DEVICE, id="device_spaced_parameter"),
    pytest.param(ENDS, f"X9 TOP (BOT) cap_cmim l=2u\n{ENDS}", DEVICE, id="device_parenthesis"),
    pytest.param(ENDS, f"X0 TOP BOT cap_cmim l=2u w=2u\n{ENDS}", "also on line 3", id="device_repeated_name"),

    # other cards
    pytest.param(ENDS, f"Magic: extraction aborted\n{ENDS}", "unreadable card", id="aborted_inside"),
    pytest.param(SUBCKT, f"Magic: extraction aborted\n{SUBCKT}", OUTSIDE, id="aborted_before"),
    pytest.param(ENDS, f"{ENDS}\nMagic: extraction aborted", OUTSIDE, id="aborted_after"),
    pytest.param(ENDS, f"{ENDS}\nCw9 TOP VSS 1f", OUTSIDE, id="capacitor_after"),
    pytest.param(ENDS, f"M1 BOT G VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n{ENDS}", "unreadable card",
                 id="mos_card"),
    pytest.param(ENDS, f"V1 TOP 0 1\n{ENDS}", "unreadable card", id="source_card"),
    pytest.param(ENDS, f"L1 TOP BOT 1n\n{ENDS}", "unreadable card", id="inductor_card"),
    pytest.param(ENDS, f".param cw=1f\n{ENDS}", "unreadable card", id="param_card"),
    pytest.param(ENDS, f".global VSS\n{ENDS}", "unreadable card", id="global_card"),
    pytest.param(ENDS, f"{ENDS}\n.end", OUTSIDE, id="end_card"),

    # continuation lines
    pytest.param(SUBCKT, f"+ TOP\n{SUBCKT}", ORPHAN, id="continuation_first"),
    pytest.param(CW1, f"{CW1}\n* comment\n+ m=2", ORPHAN, id="continuation_after_comment"),
    pytest.param(CW1, f"{CW1}\n\n+ m=2", ORPHAN, id="continuation_after_blank"),

    # subckt and ends
    pytest.param(SUBCKT, ".subckt", ".subckt without a cell name", id="subckt_bare"),
    pytest.param(SUBCKT, f"{SUBCKT} TOP", "a port is named twice", id="port_twice"),
    pytest.param(SUBCKT, f"{SUBCKT} cw=1f", "unreadable port", id="port_parameter"),
    pytest.param(ENDS, "", "has no .ends", id="no_ends"),
    pytest.param(ENDS, ".ends other", "does not end .subckt mim_switch", id="ends_other"),
    pytest.param(ENDS, f"{ENDS}\n{ENDS}", ".ends without its .subckt", id="ends_twice"),
])
def test_unreadable_card_is_refused(capsys, tmp_path, old, new, match):
    refused(capsys, variant(tmp_path, old, new), "TOP", match=match)


# ---- Files -------------------------------------------------------------------

@pytest.mark.parametrize("text, match", [
    ("",                                     "no .subckt"),
    ("* mim_switch\n",                       "no .subckt"),
    ("Cw0 A B 1f\n",                         "outside the .subckt"),
    (".subckt empty A B\n.ends empty\n",     "no capacitor line"),
])
def test_empty_file_is_refused(capsys, tmp_path, text, match):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(text)
    refused(capsys, netlist, "A" if "A" in text else "TOP", match=match)


def test_cell_without_capacitors_is_refused(capsys, tmp_path):
    lines = [line for line in CELL.read_text().splitlines() if not line.startswith("Cw")]
    netlist = tmp_path / "bare.spice"
    netlist.write_text("\n".join(lines) + "\n")
    refused(capsys, netlist, "TOP", match="no capacitor line")


def test_missing_file_is_refused(capsys, tmp_path):
    refused(capsys, tmp_path / "none.spice", "TOP", match="none.spice")


def test_directory_is_refused(capsys, tmp_path):
    refused(capsys, tmp_path, "TOP", match=str(tmp_path))


def test_binary_file_is_refused(capsys, tmp_path):
    netlist = tmp_path / "binary.spice"
    netlist.write_bytes(CELL.read_bytes() + b"\x80\xff\x00\n")
    refused(capsys, netlist, "TOP", match="not a text file")


# ---- Nets asked for ----------------------------------------------------------

@pytest.mark.parametrize("nets", [["TOP", "TOP9"], ["TOP9", "TOP"], ["top"], ["untied"]])
def test_unknown_net_is_refused(capsys, nets):
    unknown = next(net for net in nets if net != "TOP")
    refused(capsys, CELL, *nets, match=f"{unknown} is not a net of mim_switch")


# ---- Largest couplings -------------------------------------------------------

UNEQUAL = [("A", 0.1), ("B", 0.2), ("C", 0.3), ("D", 0.4), ("E", 0.5)]


@pytest.mark.parametrize("couplings", [UNEQUAL, UNEQUAL[::-1]], ids=["rising", "falling"])
def test_largest_four_in_either_order(capsys, tmp_path, couplings):
    code, lines, _ = run(capsys, star(tmp_path, couplings), "HUB")
    assert code == 0
    assert lines == ["HUB_wiring_fF = 1.500   (E 0.500, D 0.400, C 0.300, B 0.200)"]


@pytest.mark.parametrize("couplings", [[("A", 0.3), ("B", 0.3)], [("B", 0.3), ("A", 0.3)]],
                         ids=["A_first", "B_first"])
def test_equal_couplings_listed_by_name(capsys, tmp_path, couplings):
    assert run(capsys, star(tmp_path, couplings), "HUB")[1] == [
        "HUB_wiring_fF = 0.600   (A 0.300, B 0.300)"]


# ---- Capacitance to a set of nets --------------------------------------------

def test_to_set(capsys):
    code, lines, _ = run(capsys, CELL, "TOP", "G", "--to", "BOT,VSS")
    assert code == 0
    assert lines == [TOP_LINE,
                     "TOP_to_fF = 0.720   (VSS 0.600, BOT 0.120)",
                     "G_wiring_fF = 0.000   (no extracted capacitance on this net)",
                     "G_to_fF = 0.000   (no extracted capacitance to the --to nets)"]


@pytest.mark.parametrize("targets", ["TOP,BOT", "BOT,TOP"])
def test_to_set_in_either_order(capsys, targets):
    code, lines, _ = run(capsys, CELL, "untied_substrate", "--to", targets)
    assert code == 0
    assert lines[1] == "untied_substrate_to_fF = 0.749   (BOT 0.499, TOP 0.250)"


@pytest.mark.parametrize("couplings", [UNEQUAL, UNEQUAL[::-1]], ids=["rising", "falling"])
def test_to_set_largest_in_either_order(capsys, tmp_path, couplings):
    lines = run(capsys, star(tmp_path, couplings), "HUB", "--to", "A,E,C")[1]
    assert lines[1] == "HUB_to_fF = 0.900   (E 0.500, C 0.300, A 0.100)"


@pytest.mark.parametrize("targets, match", [
    ("BOT,TOP9",  "TOP9 is not a net of mim_switch"),
    ("BOT,TOP",   "TOP is in its own --to set"),
    ("BOT,,VSS",  "an empty or repeated name"),
    ("BOT,",      "an empty or repeated name"),
    ("",          "an empty or repeated name"),
    ("BOT,BOT",   "an empty or repeated name"),
])
def test_bad_to_set_is_refused(capsys, targets, match):
    refused(capsys, CELL, "TOP", "--to", targets, match=match)


# ---- Extraction with resistance ----------------------------------------------

def test_joined_pieces_read_as_one_net(capsys, tmp_path):
    # TOP split in two pieces by a wire resistor: 0.50 + 0.10 to VSS, 0.25 to the
    # substrate and 0.12 to BOT, as in the hand calculation, with 0.4 fF between the
    # pieces left out as inside one net
    netlist = variant(tmp_path, CW1, "Cw1 TOP_1 VSS 0.5f\nRw1 TOP TOP_1 12.5\nCw9 TOP TOP_1 0.4f")
    code, lines, _ = run(capsys, netlist, "TOP", "--join-resistors")
    assert code == 0
    assert lines == [TOP_LINE]


def test_a_piece_name_reads_as_its_net(capsys, tmp_path):
    netlist = variant(tmp_path, CW1, "Cw1 TOP_1 VSS 0.5f\nRw1 TOP TOP_1 12.5")
    code, lines, _ = run(capsys, netlist, "TOP_1", "--join-resistors")
    assert code == 0 and lines == [TOP_LINE]


def test_unnamed_pieces_take_the_shortest_name(capsys, tmp_path):
    netlist = variant(tmp_path, CW1, "Cw1 TOP VSS_a 0.5f\nRw1 VSS_a n_long_piece 1\n"
                                     "Cw8 n_long_piece BOT 0.2f")
    code, lines, _ = run(capsys, netlist, "BOT", "--to", "n_long_piece", "--join-resistors")
    assert code == 0
    assert lines[1].startswith("BOT_to_fF = 0.200   (VSS_a 0.200)")


def test_two_ports_joined_are_refused(capsys, tmp_path):
    netlist = variant(tmp_path, CW1, f"{CW1}\nRtie0 BOT VSS 1m")
    refused(capsys, netlist, "TOP", "--join-resistors", match="join the ports BOT and VSS")


def test_resistor_to_itself_is_refused_when_joining(capsys, tmp_path):
    netlist = variant(tmp_path, CW1, f"{CW1}\nRw1 TOP TOP 1")
    refused(capsys, netlist, "TOP", "--join-resistors", match="between nets TOP and TOP")
