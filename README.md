# Phoslice

Phoslice is a Python library of layout primitives for the IHP SG13G2 open process kit
and the column readout slice built from them: an 8-bit junction-splitting SAR converter
with a redundant-search capacitor array, a StrongARM comparator and a column current
sink with power-down, for an imager that wakes on an event, reads a few rows and powers
down. The method is that of "Mismatch-tolerant Capacitor Array Structure for
Junction-splitting SAR Analog-to-digital Conversion" (Lee, Oh, Park).

Python writes Magic Tcl for every layout (devices from the kit's Magic generators,
composition, dummies, rings and wiring of the project's own) and renders Jinja2 SPICE
templates for every schematic, from one parameter set a cell.

## Set-up

Two commands, as root on a Debian machine that carries Magic, netgen, ngspice, KLayout,
the kit under `$PDK_ROOT` and the command `signoff`:

    apt-get update && apt-get install -y make patch git
    python3 -m pip install -e .

## Use

    make          # every GDS (build/gds), schematic netlist (build/spice) and view
    make test     # the project's tests (pytest)

Further targets: `make check-layout` (own layout checks on the built GDS), `make signoff`,
`make model-docs` (regenerates docs/model/), `make clean`.

## Sign-off

The project needs the command `signoff`, the tested sign-off of this workplace; the
project does not write or wrap the checks it makes. `signoff run signoff/slice.toml` runs
every check; only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that fails stands on the pending list, signoff/pending, which CI prints.
signoff/slice.toml includes signoff/slice.limits.toml, an equal copy of the locked
specification.

## Packages

numpy, scipy, jinja2, pytest and klayout, as the plan names them, and matplotlib for the
model's plots, all from PyPI. No named package was missing.

## Layout of the repository

    phoslice/layout      Magic Tcl writer and runner, SPICE rendering, the kit's rule values
    phoslice/primitives  mim_array (MIM unit, JS capacitor array), mirror, diffpair, tgate, guardring
    phoslice/model       behavioural model of the reference's redundant JS search
    phoslice/checks      own layout checks (dummy ring, guard-ring closure)
    phoslice/bench       own measurement commands (net wiring capacitance)
    templates/           Jinja2 SPICE templates of every cell
    benches/             ngspice decks in signoff's form
    signoff/             slice.toml, slice.limits.toml (locked copy), pending
    docs/                review table, cell reports, model reports
    tests/               pytest; cases/, fixtures/, faults/ (deliberate-bug patches)
