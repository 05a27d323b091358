# ==============================================================================
# test_sampler.py
# Sampler generator: devices, parameters, frame and rings
# ==============================================================================
import re
import shutil
from collections import Counter

import pytest

from phoslice import cells as slice_cells
from phoslice.cells import sampler
from phoslice.layout import spice
from phoslice.layout.magic import Rect
from phoslice.layout.row import Dev, probe

BOX = re.compile(r"box values (\S+)um (\S+)um (\S+)um (\S+)um")
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "metal6")
IMPLANTED = ("psd", "nsd")          # Magic grows the implant beyond these
TOP_CLEAR = 0.60                    # other metal to a frame line at the top edge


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
    units = sum(1 for line in built.lines if line.startswith("getcell sampler_mim "))
    assert units == schematic(tmp_path).count("cap_cmim")


def test_isolated_wells_are_drawn(built):
    assert sum(1 for line in built.lines if line.endswith("paint dnwell")) == 2


# ---- Rings -------------------------------------------------------------------

def test_rings_are_listed_for_the_ring_check():
    assert slice_cells.rings()["sampler"] == {"ptap": 3, "ntap": 4}
    assert "sampler" in slice_cells.cells()


# ---- Frame -------------------------------------------------------------------

def box(line):
    return Rect(*(float(value) for value in BOX.match(line).groups()))


def shapes(cell):
    """(layer, Rect) of everything the cell draws: paint, kit devices and subcells."""
    out = []
    for k, line in enumerate(cell.lines):
        if "; paint " in line:
            rect = box(line)
            layer = line.rsplit(" ", 1)[1]
            if layer in IMPLANTED:
                rect = rect.grown(sampler.IMPLANT)
            out.append((layer, rect))
        elif line.startswith("magic::gencell"):
            words = line.split()
            kind = "n" if words[1].endswith("nmos") else "p"
            params = dict(zip(words[3::2], words[4::2]))
            size = probe(Dev(kind, float(params["w"]), float(params["l"]))).bbox
            corner = box(cell.lines[k - 1])
            out.append(("device", Rect(corner.x0, corner.y0,
                                       corner.x0 + size.w, corner.y0 + size.h)))
        elif line.startswith("getcell"):
            x, y = (float(word[:-2]) for word in line.split()[-2:])
            out.append(("subcell", Rect(x, y, x + sampler.PLATE, y + sampler.PLATE)))
    return out


def extent(cell):
    rects = [rect for _, rect in shapes(cell)]
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


def test_frame_is_written_once():
    assert sampler.FRAME == {"VDD": (-1.75, -1.15), "VIN": (-0.60, -0.20),
                             "VSS": (17.15, 17.75)}
    assert sampler.X_RANGE == (-1.75, 17.75)


def test_nothing_beyond_x_range(built):
    low, high = sampler.X_RANGE
    outside = [(layer, rect) for layer, rect in shapes(built)
               if rect.x0 < low - 1e-6 or rect.x1 > high + 1e-6]
    assert outside == []


@pytest.mark.parametrize("net", ["VDD", "VIN", "VSS"])
def test_frame_line_reaches_the_top_edge(built, net):
    top = extent(built).y1
    x0, x1 = sampler.FRAME[net]
    lines = [rect for layer, rect in shapes(built) if layer == "metal4"
             and abs(rect.x0 - x0) < 1e-6 and abs(rect.x1 - x1) < 1e-6
             and abs(rect.y1 - top) < 1e-6]
    assert lines, f"no Metal4 line of {net} at the top edge"

    layer, label = built.pin(net)
    assert layer == "metal4" and net in built.ports
    assert any(line.x0 <= label.x0 and label.x1 <= line.x1 and line.y0 <= label.y0
               for line in lines)


def test_no_other_metal_at_the_top_edge_near_the_lines(built):
    top = extent(built).y1
    lines = [sampler.FRAME[net] for net in sampler.FRAME]
    for layer, rect in shapes(built):
        if layer not in METALS or abs(rect.y1 - top) > 1e-6:
            continue
        if layer == "metal4" and (rect.x0, rect.x1) in lines:
            continue
        for x0, x1 in lines:
            assert rect.x1 <= x0 - TOP_CLEAR or rect.x0 >= x1 + TOP_CLEAR, \
                (layer, rect)


def test_col_and_sample_are_ports_on_metal(built):
    for net in ("COL", "SAMPLE"):
        layer, _ = built.pin(net)
        assert layer in METALS and net in built.ports
    _, label = built.pin("COL")
    assert label.y0 - extent(built).y0 < 0.5


def test_every_port_is_labelled(built):
    assert sorted(built.ports) == sorted(sampler.PORTS)
