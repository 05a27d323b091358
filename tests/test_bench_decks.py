# ==============================================================================
# test_bench_decks.py
# Generated testbench decks of the assembled DAC
# ==============================================================================
import re
from pathlib import Path

import pytest

from phoslice.bench import decks
from phoslice.bench import sequence as seq
from phoslice.model import energy

ROOT = Path(__file__).resolve().parents[1]


def level(events, net, time):
    high = False
    for event in sorted(events, key=lambda event: event.time):
        if event.net == net and event.time <= time:
            high = event.high
    return high


# ---- Committed decks ---------------------------------------------------------

def test_committed_decks_are_the_generated_ones():
    assert decks.main(["--out", str(ROOT / "benches"), "--check"]) == 0


@pytest.mark.parametrize("name", decks.BENCHES)
def test_first_line_says_the_deck_is_generated(name):
    first = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[0]
    assert first.startswith(f"* {name}: ") and decks.COMMAND in first


def test_a_stale_deck_is_reported(tmp_path, capsys):
    assert decks.main(["--out", str(tmp_path), "capdac_reset"]) == 0
    path = tmp_path / "capdac_reset.sp"
    path.write_text(path.read_text().replace("tran 0.1n", "tran 1n"))
    assert decks.main(["--out", str(tmp_path), "--check", "capdac_reset"]) == 1
    assert "differs" in capsys.readouterr().err


def test_a_missing_deck_is_reported(tmp_path):
    assert decks.main(["--out", str(tmp_path), "--check", "capdac_join"]) == 1


def test_an_unknown_bench_is_refused(capsys):
    assert decks.main(["--out", "unused", "capdac_nothing"]) == 1
    assert "no bench capdac_nothing" in capsys.readouterr().err


# ---- Timeline ----------------------------------------------------------------

def test_runs_begin_in_the_reset_state():
    events, conversions = decks.timeline((63,))
    assert not level(events, "SAMPLE", 1.0) and level(events, "VCMSW", 1.0)
    for x in range(1, 8):
        assert level(events, f"SP{x}", 1.0)
    for net, _, _ in decks.GROUPS:
        assert not level(events, f"SEL_{net}", 1.0) and not level(events, f"D_{net}", 1.0)
    assert conversions[0].start == decks.LEAD_NS


def test_conversions_follow_one_another():
    events, conversions = decks.timeline((255, 0))
    first, second = conversions
    assert second.start == first.end
    assert first.done == first.start + seq.sequence(255).done
    for conversion in conversions:
        assert level(events, "SAMPLE", conversion.start + 1.0)
        assert not level(events, "VCMSW", conversion.start + seq.SAMPLE_NS + 1.0)
        assert level(events, "VCMSW", conversion.done + 1.0)


def test_stretched_sampling_moves_the_rest_of_the_conversion():
    events, (first, second) = decks.timeline((0, 255), sampling=[250.0, 600.0])
    assert level(events, "VCMSW", second.start + 599.0)
    assert not level(events, "VCMSW", second.start + 601.0)
    assert second.step_start[0] == second.start + 600.0 + 2 * seq.OPEN_NS
    assert second.done == second.start + seq.sequence(255).done + 350.0


def test_sampling_just_short_of_the_budget_is_refused():
    decks.timeline((63,), sampling=[seq.SAMPLE_NS])
    with pytest.raises(ValueError, match="shorter than 250"):
        decks.timeline((63,), sampling=[seq.SAMPLE_NS - 0.1])


def test_sampling_times_must_match_the_codes():
    with pytest.raises(ValueError, match="2 codes, 1 sampling"):
        decks.timeline((63, 192), sampling=[250.0])


def test_last_sampling_can_be_left_out():
    kept, conversions = decks.timeline((63,))
    dropped, _ = decks.timeline((63,), last_sampling=False)
    end = conversions[0].end
    assert level(kept, "SAMPLE", end + 1.0)
    assert not level(dropped, "SAMPLE", end + 1.0)


def test_held_bottom_plates_never_leave_vin():
    events, conversions = decks.timeline((63, 192))
    held = decks.held_at_vin(events)
    for net, _, _ in decks.GROUPS:
        for time in (0.0, conversions[0].step_start[5], conversions[1].done + 6.0):
            assert level(held, f"SEL_{net}", time)
    assert [e for e in held if e.net.startswith("D_")] == [e for e in events if e.net.startswith("D_")]


def test_input_moves_after_done():
    _, conversions = decks.timeline((255, 0))
    line = decks.input_source("Vcol", "col", conversions)
    time = conversions[0].done + decks.HOLD_NS
    assert f"{time:g}n {{vref*0.998046875}} {time + seq.EDGE_NS:g}n {{vref*0.001953125}}" in line


# ---- Deck text ---------------------------------------------------------------

def test_instance_has_every_port_of_capdac():
    from phoslice.cells.capdac import Capdac
    words = decks.dut().replace("\n+", " ").split()
    assert words[0] == "Xdut" and words[-1] == "capdac"
    assert len(words) - 2 == len(Capdac().ports())


def test_sources_drive_every_control_port_once():
    events, _ = decks.timeline((63,))
    lines = decks.sources(events).splitlines()
    nodes = [line.split()[1] for line in lines]
    assert len(nodes) == len(set(nodes)) == 2 + 7 + 2 * len(decks.GROUPS)


def spice_worst(text, target, value):
    """Evaluates one line of decks.worst with the ngspice operators in Python."""
    expression = text.split("=", 1)[1]
    for word, symbol in ((" gt ", " > "), (" lt ", " < "), (" ge ", " >= "), (" le ", " <= ")):
        expression = expression.replace(word, symbol)
    return eval(expression, {}, {"t": target, "v": value})


@pytest.mark.parametrize("larger", [True, False])
def test_worst_keeps_the_larger_or_smaller_in_both_orders(larger):
    line = decks.worst("t", "v", larger=larger)
    pick = max if larger else min
    for a, b in ((1.0, 2.0), (2.0, 1.0), (-3.0, 0.5), (0.5, -3.0)):
        assert spice_worst(line, a, b) == pick(a, b)


def test_model_energy_is_the_models_slice_drive():
    for code in decks.ENERGY_CODES:
        e_ref, _ = energy.js_array(8, 6, "vin", vin=[(code + 0.5) / 256])
        assert decks.model_energy_cu(code) == pytest.approx(float(e_ref[0]))


def test_charge_deck_reads_every_step_of_both_paths():
    text = decks.capdac_charge()
    for code in decks.CHARGE_CODES:
        names = re.findall(rf'echo "charge_{code}_(\w+)_lsb', text)
        assert names == [step.name.lower() for step in seq.path(8, 6, code).steps] + ["total"]


def test_join_deck_times_the_r7_step():
    text = decks.capdac_join()
    _, conversions = decks.timeline(decks.JOIN_CODES, last_sampling=False)
    for conversion in conversions:
        start = conversion.step_start[12]
        assert conversion.steps[12].name == "R7"
        assert f"from={start:g}n" in text
