# ==============================================================================
# test_charge.py
# Switch-charge table from the capdac_charge runs
# ==============================================================================
import pytest

from phoslice.bench import charge
from phoslice.model import search

STEPS = search.plan(8, 6)


def run_log(values=None, skip=(), extra=""):
    """A run log with a figure for every step of both paths and of the shifted run;
    values[(code, step)] sets a step's charge, 0.1 LSB otherwise."""
    values = values or {}
    lines = ["Note: a line that is no figure", "meas_time           =  1.0e-09 at=  2e-07"]
    for code in charge.CODES + (charge.SHIFTED,):
        for step in STEPS:
            key = f"{code}_{step.name.lower()}"
            if f"charge_{key}_lsb" not in skip:
                lines.append(f"charge_{key}_lsb = {values.get((code, step.name), 0.1)}")
            lines.append(f"top0_{key}_mv = {-1.5 * (step.index + 1)}")
    return "\n".join(lines) + "\n" + extra


def folder(tmp_path, logs, netlist="capdac.schematic.spice"):
    root = tmp_path / "run"
    (root / "netlists").mkdir(parents=True)
    (root / "netlists" / netlist).write_text("* capdac\n")
    for corner, text in logs.items():
        where = root / "spec" / charge.BENCH / corner
        where.mkdir(parents=True)
        (where / "run.log").write_text(text)
    return root


# ---- Reading -----------------------------------------------------------------

def test_every_step_of_both_paths_is_read(tmp_path):
    offsets = charge.read_runs(folder(tmp_path, {"tt": run_log(), "ss_cold": run_log()}))
    assert len(offsets) == 2 * len(charge.CODES) * len(STEPS)
    first = offsets[0]
    assert (first.corner, first.netlist, first.step, first.code) == ("ss_cold", "schematic", "B0", 63)
    assert {o.joins for o in offsets if o.step == "R7"} == {7}
    assert {o.joins for o in offsets if o.step == "B7"} == {None}


def test_extracted_netlist_is_named(tmp_path):
    offsets = charge.read_runs(folder(tmp_path, {"tt": run_log()}, netlist="capdac.spice"))
    assert {o.netlist for o in offsets} == {"extracted"}


def test_a_missing_figure_fails(tmp_path):
    root = folder(tmp_path, {"tt": run_log(skip=("charge_192_r5_lsb",))})
    with pytest.raises(charge.ChargeError, match="no figure charge_192_r5_lsb"):
        charge.read_runs(root)


def test_a_garbled_figure_fails(tmp_path):
    root = folder(tmp_path, {"tt": run_log(extra="charge_63_b3_lsb = 0.1x\n")})
    with pytest.raises(charge.ChargeError, match="not a number"):
        charge.read_runs(root)


def test_a_figure_that_is_not_finite_fails(tmp_path):
    root = folder(tmp_path, {"tt": run_log(values={(63, "B2"): "nan"})})
    with pytest.raises(charge.ChargeError, match="not finite"):
        charge.read_runs(root)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(charge.ChargeError, match="no run of capdac_charge"):
        charge.read_runs(tmp_path)


def test_a_folder_without_the_netlist_fails(tmp_path):
    root = folder(tmp_path, {"tt": run_log()}, netlist="other.spice")
    with pytest.raises(charge.ChargeError, match="no netlist of capdac"):
        charge.read_runs(root)


# ---- Path change -------------------------------------------------------------

def test_change_is_the_second_path_less_the_first(tmp_path):
    root = folder(tmp_path, {"tt": run_log(values={(63, "R7"): 0.2, (192, "R7"): 0.25})})
    changes = charge.path_change(charge.read_runs(root))
    assert {(c, s): d for c, s, d, _ in changes}[("tt (schematic)", "R7")] == pytest.approx(0.05)


def test_residues_of_the_two_paths_mirror():
    # B0 leaves TOP0 at VCM + VREF/2 - VIN: 0.252 V for code 63
    low, high = charge.residues(63), charge.residues(192)
    assert low[0] == high[0] == 0.0
    assert low[1] == pytest.approx(0.5 - 63.5 / 256)
    assert high == pytest.approx([-value for value in low])


def test_slope_and_estimate_by_hand(tmp_path):
    # shifted B1 charge 0.1 + 0.002: slope 0.04 LSB/V; residues differ by -0.504 V
    root = folder(tmp_path, {"tt": run_log(values={("shift", "B1"): 0.102})})
    offsets = charge.read_runs(root)
    first = [o for o in offsets if o.step == "B1" and o.code == 63][0]
    assert first.slope_lsb_per_v == pytest.approx(0.04)
    estimate = {(c, s): e for c, s, _, e in charge.path_change(offsets)}[("tt (schematic)", "B1")]
    assert estimate == pytest.approx(0.04 * -2 * (0.5 - 63.5 / 256))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_in_both_orders(order):
    changes = [("tt", "B1", 0.01, 0.0), ("tt", "R7", -0.04, 0.001),
               ("ss_cold", "R2", 0.03, -0.02)][::order]
    assert charge.largest(changes) == ("tt", "R7", -0.04, 0.001)
    assert charge.largest(changes, 3) == ("ss_cold", "R2", 0.03, -0.02)


def test_no_change_fails():
    with pytest.raises(charge.ChargeError):
        charge.largest([])


@pytest.mark.parametrize("second, verdict", [(0.1499, "below 0.05"), (0.1501, "not below 0.05")])
def test_bar_on_the_measured_change(tmp_path, capsys, second, verdict):
    root = folder(tmp_path, {"tt": run_log(values={(192, "R6"): second})})
    out = tmp_path / "table.csv"
    assert charge.main([str(root), "--run", "signoff sim x", "--out", str(out)]) == 0
    line = capsys.readouterr().out.splitlines()[-2]
    assert line.startswith("largest measured change") and f"(tt (schematic), R6), {verdict} LSB" in line


@pytest.mark.parametrize("size, verdict", [(0.0499, "below 0.05"), (0.0501, "not below 0.05")])
def test_bar_on_the_estimated_change(tmp_path, capsys, size, verdict):
    spread = charge.residues(192)[1] - charge.residues(63)[1]
    shifted = 0.1 + size / abs(spread) * charge.SHIFT_V
    root = folder(tmp_path, {"tt": run_log(values={("shift", "B1"): shifted})})
    assert charge.main([str(root), "--run", "x", "--out", str(tmp_path / "t.csv")]) == 0
    line = capsys.readouterr().out.splitlines()[-1]
    assert line.startswith("largest estimated change") and f"(tt (schematic), B1), {verdict} LSB" in line


def test_a_missing_shifted_figure_fails(tmp_path):
    root = folder(tmp_path, {"tt": run_log(skip=("charge_shift_b0_lsb",))})
    with pytest.raises(charge.ChargeError, match="no figure charge_shift_b0_lsb"):
        charge.read_runs(root)


def test_a_failed_read_writes_no_table(tmp_path, capsys):
    out = tmp_path / "table.csv"
    assert charge.main([str(tmp_path), "--run", "x", "--out", str(out)]) == 1
    assert not out.exists()
    assert "no run of capdac_charge" in capsys.readouterr().err


# ---- Table -------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    offsets = charge.read_runs(folder(tmp_path, {"tt": run_log(values={(63, "R7"): -0.21})}))
    path = tmp_path / "table.csv"
    charge.write_table(path, offsets, "signoff sim signoff/slice.toml capdac_charge --corner tt")
    first = path.read_text().splitlines()[0]
    assert first.startswith("# table.csv, generated by python3 -m phoslice.bench.charge")
    assert "capdac_charge --corner tt" in first
    assert charge.read_table(path) == offsets


def test_a_table_not_marked_generated_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(",".join(charge.COLUMNS) + "\ntt,schematic,0,B0,,63,0.1,1.0,0.0,0.0\n")
    with pytest.raises(charge.ChargeError, match="does not say"):
        charge.read_table(path)


@pytest.mark.parametrize("row, message", [
    ("tt,schematic,0,B0,,63,0.1,1.0,0.0", "9 fields"),
    ("tt,schematic,zero,B0,,63,0.1,1.0,0.0,0.0", "unreadable row"),
    ("tt,schematic,0,B0,,63,0.1,1.0,inf,0.0", "not finite"),
])
def test_a_garbled_table_row_fails(tmp_path, row, message):
    path = tmp_path / "table.csv"
    path.write_text("# table.csv, generated by a test\n" + ",".join(charge.COLUMNS)
                    + "\n" + row + "\n")
    with pytest.raises(charge.ChargeError, match=message):
        charge.read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(charge.ChargeError):
        charge.read_table(tmp_path / "none.csv")


def test_two_folders_make_one_table(tmp_path, capsys):
    first = folder(tmp_path / "a", {"tt": run_log()})
    second = folder(tmp_path / "b", {"tt": run_log(values={(192, "R7"): 0.12})},
                    netlist="capdac.spice")
    out = tmp_path / "table.csv"
    assert charge.main([str(first), str(second), "--run", "one", "--run", "two",
                        "--out", str(out)]) == 0
    assert "from one and two;" in out.read_text().splitlines()[0]
    assert {o.netlist for o in charge.read_table(out)} == {"schematic", "extracted"}
    assert "(tt, R7)" in capsys.readouterr().out.splitlines()[-2]


def test_each_folder_needs_its_run(tmp_path, capsys):
    root = folder(tmp_path, {"tt": run_log()})
    assert charge.main([str(root), str(root), "--run", "one", "--out", str(tmp_path / "t")]) == 1
    assert "2 folders, 1 runs named" in capsys.readouterr().err


def test_the_same_run_twice_is_refused(tmp_path, capsys):
    root = folder(tmp_path, {"tt": run_log()})
    assert charge.main([str(root), str(root), "--run", "a", "--run", "b",
                        "--out", str(tmp_path / "t")]) == 1
    assert "same netlist and corner" in capsys.readouterr().err
