# ==============================================================================
# test_sampler.py
# Sampler generator: devices, parameters and rings
# ==============================================================================
import re
import shutil
from collections import Counter

import pytest

from phoslice import cells as slice_cells
from phoslice.cells import sampler
from phoslice.layout import spice


@pytest.fixture(scope="module")
def built():
    assert shutil.which("magic"), "magic is not on PATH"
    return sampler.Sampler().cell()


def schematic(tmp_path):
    _, template, params = sampler.cells()["sampler"]
    return spice.render(template, params, tmp_path).read_text()


# ---- Schematic ---------------------------------------------------------------

def test_ports(tmp_path):
    text = schematic(tmp_path)
    assert re.search(r"^\.subckt sampler COL VIN SAMPLE VDD VSS$", text, re.M)


def test_no_pmos_on_col():
    for device in sampler.devices():
        if device.kind == "p":
            assert "COL" not in (device.d, device.s, device.g, device.b), device.name


def test_each_isolated_well_has_one_bulk_net():
    wells = {"isobp": "BP", "isox": "X"}
    for device in sampler.devices():
        if device.row.startswith("iso"):
            assert device.b == wells[device.row], device.name


def test_switch_bulk_follows_the_boost_bottom_plate():
    by_name = {device.name: device for device in sampler.devices()}
    for name in ("MS", "MIN"):
        assert by_name[name].b == "BP" and by_name[name].row == "isobp"


def test_switch_size_reaches_the_schematic(tmp_path):
    params = sampler.Sampler(switch_w=1.5, switch_fingers=4).spice_params()
    text = spice.render("sampler", params, tmp_path).read_text()
    assert re.search(r"^XMS COL G VIN BP sg13_lv_nmos w=1\.5u l=0\.13u ng=1 m=4$", text, re.M)


def test_boost_units_in_the_schematic(tmp_path):
    text = schematic(tmp_path)
    assert len(re.findall(r"^XC\d+ TP BP cap_cmim w=2\.0u l=2\.0u$", text, re.M)) == 32


# ---- Layout against schematic ------------------------------------------------

def test_layout_fingers_equal_schematic_m(built, tmp_path):
    fingers = Counter(re.search(r"sg13_lv_(\w)mos", line).group(1)
                      for line in built.lines if line.startswith("magic::gencell"))
    text = schematic(tmp_path)
    multiplier = Counter()
    for kind, count in re.findall(r"sg13_lv_(\w)mos .* m=(\d+)", text):
        multiplier[kind] += int(count)
    assert fingers == multiplier


def test_layout_units_equal_schematic_caps(built, tmp_path):
    units = sum(1 for line in built.lines if line == "getcell sampler_mim")
    assert units == schematic(tmp_path).count("cap_cmim")


def test_isolated_wells_are_drawn(built):
    assert sum(1 for line in built.lines if line.endswith("paint dnwell")) == 2


# ---- Rings -------------------------------------------------------------------

def test_rings_are_listed_for_the_ring_check():
    assert slice_cells.rings()["sampler"] == {"ptap": 3, "ntap": 4}
    assert "sampler" in slice_cells.cells()
