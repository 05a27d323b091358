# Phoslice

Phoslice is a Python library of layout primitives for the IHP SG13G2 PDK and the column
readout slice built from them: an 8-bit junction-splitting SAR converter with a
redundant-search capacitor array, a StrongARM comparator and a column current sink with
power-down, for an imager that wakes on an event, reads a few rows and powers down. The
method is that of "Mismatch-tolerant Capacitor Array Structure for Junction-splitting
SAR Analog-to-digital Conversion" (Lee, Oh, Park).

Python writes the Magic Tcl of every layout and renders a Jinja2 SPICE template for
every schematic, from one parameter set a cell. Devices come from the PDK's Magic device
generators; composition, dummies, rings and wiring are the project's own.

## 1. Set-up

Two commands, as root on a Debian machine that carries Magic, netgen, ngspice, KLayout,
the PDK under `$PDK_ROOT` and the command `signoff`:

    apt-get update && apt-get install -y make patch git
    python3 -m pip install -e .

## 2. Use

    make          # every GDS (build/gds), schematic netlist (build/spice) and view
    make test     # the project's tests (pytest)

Further targets are listed below.

| target | does |
|---|---|
| `make check-layout` | own layout checks on the built GDS: dummy units of the capacitor array, guard-ring closure |
| `make check-weights` | group weights of the extracted capacitor array against 0.1 Cu, after `make signoff` (doc/capdac.md section 5) |
| `make signoff` | `signoff run signoff/slice.toml` |
| `make model-docs` | regenerates doc/model/ |
| `make clean` | removes build/ |

## 3. Sign-off

The project needs the command `signoff`, the tested sign-off of this workplace. Only the
last line `SIGNOFF PASS` of `signoff run signoff/slice.toml` means signed off.
`SIGNOFF OPEN` means that everything that fails stands on the pending list,
signoff/pending, which CI prints. signoff/slice.toml includes signoff/slice.limits.toml,
an equal copy of the locked specification.

The project writes no check of what the sign-off command checks. Its DRC runs the PDK's
full KLayout deck, which holds the latch-up rule LU.b and the wide-metal spacing rules
(M1.e, Mn.e), so no own script measures those rules, although the statement of work
asks for one.

## 4. Packages

numpy, scipy, jinja2, pytest and klayout, as the plan names them, and matplotlib for the
model's plots, all from PyPI. No named package was missing.

## 5. Repository

The folders are listed below.

| folder | contents |
|---|---|
| phoslice/layout | Magic Tcl writer and runner, device rows, packed device rows, rows placed by hand with their wiring, SPICE rendering, the PDK's rule values |
| phoslice/primitives | mim_array (MIM unit, JS capacitor array), mirror, diffpair, tgate, guardring |
| phoslice/cells | cells of the slice: the assembled DAC (capdac), sampler, group drivers (grpdrv), VCM switches, control buffers, comparator and its input pair (comp_input) |
| phoslice/model | behavioural model of the reference's redundant JS search |
| phoslice/checks | own layout checks (dummy units, guard-ring closure) |
| phoslice/bench | own measurement commands (net wiring capacitance, group weights of the array, device terminal voltages against the lv rating, switch charge of every step, the comparator's S-curve fit and offset table), the control sequence of a conversion, the generator of the assembled DAC's testbenches and the comparator's noise source and S-curve testbench |
| templates | Jinja2 SPICE templates of every cell |
| benches | ngspice testbenches in signoff's form; capdac_*.sp are written by `python3 -m phoslice.bench.decks`, comp_trnoise.sp by `python3 -m phoslice.bench.trnoise deck` from doc/comparator_noise.csv |
| signoff | slice.toml, slice.limits.toml (locked copy), pending |
| doc | review table (design_review.rst), cell reports, model reports |
| tests | pytest; cases/ (own inputs), faults/ (deliberate-bug patches) |
