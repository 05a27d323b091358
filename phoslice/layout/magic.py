# ==============================================================================
# magic.py
# Magic Tcl writer and batch runner
# ==============================================================================
from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

GRID = 0.005   # um, the kit's manufacturing grid

# Messages that Magic logs without failing its exit status
LOG_ERRORS = ("Error while reading", "Unknown layer", "bad box", "invalid command name",
              "Unknown command")


# ---- Geometry ----------------------------------------------------------------

def snap(value: float) -> float:
    """Round a coordinate to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 4)


def um(value: float) -> str:
    return f"{snap(value):.3f}um"


@dataclass
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.x1 = sorted((snap(self.x0), snap(self.x1)))
        self.y0, self.y1 = sorted((snap(self.y0), snap(self.y1)))

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def grown(self, distance: float) -> "Rect":
        return Rect(self.x0 - distance, self.y0 - distance,
                    self.x1 + distance, self.y1 + distance)

    def tcl(self) -> str:
        return f"box values {um(self.x0)} {um(self.y0)} {um(self.x1)} {um(self.y1)}"


def centred(cx: float, cy: float, w: float, h: float) -> Rect:
    return Rect(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)


# ---- Cell --------------------------------------------------------------------

@dataclass
class Cell:
    """One Magic cell, drawn in microns."""

    name: str
    lines: list[str] = field(default_factory=list)
    subcells: list["Cell"] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)
    pins: list[tuple[str, str, "Rect"]] = field(default_factory=list)   # (text, layer, rect)

    def paint(self, layer: str, rect: Rect) -> None:
        self.lines.append(f"{rect.tcl()}; paint {layer}")

    def device(self, generator: str, instance: str, x: float, y: float, turned: bool = False,
               **params) -> None:
        """Place a kit device from its Magic generator, lower left corner at (x, y). A turned
        device is flipped upside down inside its own bounding box."""
        args = " ".join(f"{key} {value}" for key, value in params.items())
        flip = "; upsidedown" if turned else ""
        self.lines.append(f"box values {um(x)} {um(y)} {um(x)} {um(y)}")
        self.lines.append(f"magic::gencell {generator} {instance} {args}")
        self.lines.append(f"select cell {instance}; move to {um(x)} {um(y)}{flip}; select clear")

    def use(self, subcell: "Cell", instance: str, x: float, y: float,
            turned: bool = False) -> None:
        """Place a subcell with its origin at (x, y), upside down when turned."""
        if subcell not in self.subcells:
            self.subcells.append(subcell)
        flip = "v " if turned else ""
        self.lines.append(f"getcell {subcell.name} {flip}child 0 0 parent {um(x)} {um(y)}")
        self.lines.append(f"identify {instance}")
        self.lines.append("select clear")

    def label(self, text: str, layer: str, rect: Rect, port: bool = True) -> None:
        """A label on metal, and a port of the cell when port is set."""
        self.lines.append(f"{rect.tcl()}; label {text} c {layer}")
        self.pins.append((text, layer, rect))
        if port:
            if text not in self.ports:
                self.ports.append(text)
            index = self.ports.index(text) + 1
            self.lines.append(f"select area label; port make {index}; select clear")

    def pin(self, text: str) -> tuple[str, Rect]:
        """Layer and rect of the first label with this text."""
        for name, layer, rect in self.pins:
            if name == text:
                return layer, rect
        raise KeyError(f"{self.name} has no label {text}")

    def script(self) -> str:
        """The Magic Tcl that draws this cell, its subcells first."""
        out: list[str] = []
        for subcell in self.subcells:
            out.append(subcell.script())
        out.append(f"load {self.name} -quiet")
        out.append("select top cell; tech unlock *")
        out.append("box values 0 0 0 0")
        out.extend(self.lines)
        out.append(f"select top cell; save {self.name}")
        return "\n".join(out) + "\n"


# ---- Batch run ---------------------------------------------------------------

def write_script(cell: Cell, build: Path) -> Path:
    """Write build/tcl/CELL.tcl, which draws the cell and writes its .mag and .gds."""
    tcl = build / "tcl" / f"{cell.name}.tcl"
    tcl.parent.mkdir(parents=True, exist_ok=True)
    gds = (build / "gds" / f"{cell.name}.gds").resolve()
    text = [
        f"# Generated by phoslice.layout.magic for cell {cell.name}; do not edit.",
        "random seed 1",
        "snap internal",
        cell.script(),
        f"load {cell.name}",
        "select top cell",
        "writeall force",
        f"gds write {gds}",
        "quit -noprompt",
    ]
    tcl.write_text("\n".join(text))
    return tcl


_BBOXES: dict[str, Rect] = {}


def bbox(cell: Cell) -> Rect:
    """Bounding box of a cell in its own coordinates, drawn by Magic in a scratch folder."""
    script = cell.script()
    if script in _BBOXES:
        return _BBOXES[script]
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    with tempfile.TemporaryDirectory(prefix="phoslice-bbox-") as folder:
        tcl = Path(folder) / "bbox.tcl"
        tcl.write_text("\n".join(["random seed 1", "snap internal", script,
                                   f"load {cell.name}", "select top cell",
                                   'puts "BBOX [box values]"', "quit -noprompt", ""]))
        process = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
                                  str(tcl)], cwd=folder, capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL, timeout=600)
    found = [line.split()[1:] for line in process.stdout.splitlines()
             if line.startswith("BBOX ")]
    if process.returncode != 0 or len(found) != 1 or len(found[0]) != 4:
        raise RuntimeError(f"magic could not measure {cell.name}: {process.stdout[-2000:]}")
    box = Rect(*(float(value) for value in found[0]))
    _BBOXES[script] = box
    return box


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    rcfile = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise RuntimeError(f"the kit's magicrc is missing: {rcfile}")
    return rcfile


def run(cell: Cell, build: Path, timeout: int = 900) -> Path:
    """Run Magic in batch on the cell's script and return the GDS path."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    build = Path(build)
    tcl = write_script(cell, build)

    # Magic loads a .mag that is already on disk, so each cell is drawn in a fresh folder
    mag_dir = build / "mag" / cell.name
    if mag_dir.exists():
        shutil.rmtree(mag_dir)
    mag_dir.mkdir(parents=True)
    (build / "gds").mkdir(parents=True, exist_ok=True)
    gds = build / "gds" / f"{cell.name}.gds"
    if gds.exists():
        gds.unlink()

    # batch run
    log = build / "log" / f"{cell.name}.magic.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as log_file:
        process = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl.resolve())],
            cwd=mag_dir, stdout=log_file, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            timeout=timeout,
        )

    # results
    text = log.read_text(errors="replace")
    if process.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"magic failed on {cell.name} (exit {process.returncode}); see {log}")
    shutil.copy(mag_dir / f"{cell.name}.mag", build / "mag" / f"{cell.name}.mag")
    for error in LOG_ERRORS:
        if error in text:
            raise RuntimeError(f"magic reported '{error}' on {cell.name}; see {log}")
    return gds
