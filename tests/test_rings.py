"""Tests of the guard-ring closure check on small GDS files made here."""
import shutil

import klayout.db as db
import pytest

from phoslice.checks.rings import RingError, check_rings

BAND, W, H = 0.4, 6.0, 4.0     # ring band and outer size, um


def make_ring(path, sides=("bottom", "right", "top", "left"), skip_cont=None, kind="ptap",
              poly=False):
    """A guard ring of Activ (with pSD, or in NWell) and a contact row on each side."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ring")
    act, cont = ly.layer(1, 0), ly.layer(6, 0)
    imp = ly.layer(14, 0) if kind == "ptap" else ly.layer(31, 0)
    segs = {"bottom": db.DBox(0, 0, W, BAND), "top": db.DBox(0, H - BAND, W, H),
            "left": db.DBox(0, 0, BAND, H), "right": db.DBox(W - BAND, 0, W, H)}
    for s in sides:
        top.shapes(act).insert(segs[s])
    top.shapes(imp).insert(db.DBox(-0.3, -0.3, W + 0.3, H + 0.3) if kind == "ntap"
                           else db.DBox(-0.1, -0.1, W + 0.1, H + 0.1))
    if kind == "ptap":
        # an NMOS inside: its Activ is crossed by GatPoly and is no tap
        top.shapes(act).insert(db.DBox(2, 1.5, 4, 2.5))
        top.shapes(ly.layer(5, 0)).insert(db.DBox(2.9, 1.2, 3.1, 2.8))
    for s in sides:
        b = segs[s]
        horiz = s in ("bottom", "top")
        # contacts from end to end of a horizontal side, between the bands on a vertical one
        lo, hi = (0.12, W - 0.12) if horiz else (BAND + 0.25, H - BAND - 0.25)
        i, pos = 0, lo
        while pos + 0.16 <= hi + 1e-9:
            if not (skip_cont and s == "bottom" and skip_cont[0] <= i <= skip_cont[1]):
                x, y = (pos, b.bottom + 0.12) if horiz else (b.left + 0.12, pos)
                top.shapes(cont).insert(db.DBox(x, y, x + 0.16, y + 0.16))
            i, pos = i + 1, pos + 0.34
    ly.write(str(path))
    return path


def test_clean_ring_passes(tmp_path):
    g = make_ring(tmp_path / "r.gds")
    assert check_rings(g, expect={"ptap": 1}) == []


def test_clean_ntap_ring_passes(tmp_path):
    g = make_ring(tmp_path / "r.gds", kind="ntap")
    assert check_rings(g, expect={"ntap": 1, "ptap": 0}) == []


def test_segment_removed_fails_and_names_the_gap(tmp_path):
    g = make_ring(tmp_path / "r.gds", sides=("bottom", "top", "left"))
    probs = check_rings(g, expect={"ptap": 1})
    assert any("ptap ring open" in p and "gap at (5.8" in p and ", 2.00)" in p for p in probs), probs
    assert any("1 closed ptap ring(s) expected, 0 found" in p for p in probs)


def test_segment_removed_fails_without_expectation(tmp_path):
    g = make_ring(tmp_path / "r.gds", sides=("bottom", "right", "top"))
    probs = check_rings(g)
    assert len(probs) == 1 and "ptap ring open" in probs[0], probs
    x, y = (float(v) for v in probs[0].split("gap at (")[1].rstrip(")").split(", "))
    assert abs(x - BAND / 2) < 0.05 and abs(y - H / 2) < 0.05


def test_contact_gap_fails_and_names_it(tmp_path):
    g = make_ring(tmp_path / "r.gds", skip_cont=(6, 10))
    probs = check_rings(g, expect={"ptap": 1})
    assert len(probs) == 1 and "no contact over" in probs[0], probs
    x = float(probs[0].split(" at (")[-1].split(",")[0])
    assert 2.2 < x < 3.6


def test_short_contact_gap_within_pitch_passes(tmp_path):
    g = make_ring(tmp_path / "r.gds", skip_cont=(6, 6))    # 0.68 um between contacts
    assert check_rings(g, expect={"ptap": 1}) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(RingError, match="no such GDS"):
        check_rings(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    g = tmp_path / "bad.gds"
    g.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(RingError):
        check_rings(g)


def test_main_fails_on_missing_build(tmp_path, capsys):
    from phoslice.checks.rings import main
    assert main(["--build", str(tmp_path), "ptap_ring"]) == 1
    assert "no such GDS" in capsys.readouterr().out


@pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")
def test_built_ptap_ring_is_closed(tmp_path):
    from phoslice.layout import magic
    from phoslice.primitives import guardring
    gds = magic.run(guardring.ring_cell("ptap_ring", "ptap", 4.0, 2.0), tmp_path)
    assert check_rings(gds, expect=guardring.RINGS["ptap_ring"]) == []
