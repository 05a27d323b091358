# MIM unit and JS capacitor array

## 1. Design

The cells `mim_unit` and `capdac_array` are drawn by phoslice/primitives/mim_array.py,
with the templates mim_unit.sp.j2 and capdac_array.sp.j2. The array follows
"Mismatch-tolerant Capacitor Array Structure for Junction-splitting SAR
Analog-to-digital Conversion", section II.2 (eq. 2) and section III.2 (Fig. 7): C-1L and
C-1R of one unit each on TOP0, then sections 1 to 7 of 2^i units, each on its own top
plate, with 30 bottom-plate groups.

## 2. Unit

The unit is drawn as given in the table below.

| item | value |
|---|---|
| MIM | 2.00 x 2.00 um, from the PDK's Magic generator sg13g2::cap_cmim |
| Metal5 plate | 3.20 x 3.20 um (MIM.c 0.6 um enclosure), with a 0.30 x 0.47 um tab below it |
| bottom-plate via | Via4 in the tab, 0.82 um from the MIM (the PDK's Magic rule "Via4 cannot contact MiM cap bottom plate", 0.81 um) |
| pitch | 3.44 um in x, 3.90 um in y |

The PDK's KLayout rules allow a MIM of 1.14 um (MIM.a, MIM.f), but the Magic generator's
smallest square is 2.00 um.

The unit capacitance, TOP to BOT with BOT and the substrate at 0 V, is given in the
table below, from the extracted unit (`signoff sim signoff/slice.toml unitcap --corner C`,
testbench benches/unitcap.sp). The hand value beside it is 1.5 fF/um2 x area (scaled by
1.1 at wcs and 0.9 at bcs, the PDK's cornerCAP library) + 0.04 fF/um x perimeter + the
extracted wiring of the unit (TOP to BOT 0.120 fF, TOP to substrate 0.235 fF).

| corner | cap corner | extracted (fF) | hand (fF) | device alone, hand (fF) |
|---|---|---|---|---|
| tt | typical | 6.674 | 6.675 | 6.32 |
| ss_hot | wcs | 7.276 | 7.275 | 6.92 |
| ff_hot | bcs | 6.076 | 6.075 | 5.72 |

## 3. Array

The 8-bit array holds 256 active units, 186 dummy units in a ring, 6 units in two
flank rows beside a channel across its middle and 2 VSS dummies, with ports TOP0..TOP7,
BC1L, BC1R, B1, B2_0 .. B7_6 and VSS. drc, lvs and pex pass in `signoff run signoff/slice.toml`. Its
size is given in the table below, beside the first floor plan.

| item | first floor plan | present floor plan |
|---|---|---|
| unit grid | 6 columns x 67 rows | 5 columns x 102 rows |
| active columns | 4 | 3 |
| bounding box (um) | 22.15 x 262.07 | 19.23 x 398.57 |
| area (um2) | 5804.9 | 7664.5 |

The bounding box holds the five TopMetal2 lanes (-0.52 to 17.48 um) and the VSS tie left
of the ring (from -1.75 um), within the slice's 20 um stretch bar. The figures come from
the built GDS and signoff's figure capdac_array.area_um2.

The rows are, from the bottom: the ring, the lower half (43 rows), the lower flank, the
channel (12 rows without units), the upper flank, the upper half (43 rows) and the ring.
A unit at active column c, row r of the upper half (rows counted from the channel) pairs
with column 2 - c, row r of the lower half, so every group of 2 or more units is
point-symmetric about the array centre, and its centroid offset is 0 pitches in x and y
(tests/test_mim_array.py, test_groups_are_common_centroid, at 4 to 8 bits). Section 1
(B1) is the pair next to the flanks in the middle column.

C-1L and C-1R are neighbours in the first active column, in rows 0 and 1 of the upper
half. C-1R is the unit turned by 180 degrees (cell mim_unit_turned), so each is the other
turned about the midpoint of their shared edge, with their tabs on the far sides.
Their offsets from the array centre are -1 pitch in x and +2 and +3 pitches in y. The
two positions of the lower half that mirror them hold VSS dummies.

Sections 3 to 7 fill each half from the channel outward in bands: section 3 in rows 1 to
2, 4 in rows 3 to 5, 5 in rows 5 to 10, 6 in rows 11 to 21 and 7 in rows 21 to 42, a
band sharing its first or last row with its neighbour. Within a band the units of the
groups follow a bit-reversal order, so that each group spreads over the band.

The own dummy check (`make check-layout`) passes with no listed miss: every active unit
has a unit on each of its four sides.

## 4. Top plates and channel

Every top plate reaches the channel from both halves, where the series and VCM switches
of the DAC join them. Five TopMetal2 lanes (2 um wide, 2 um apart) fit in 20 um, so at
most five top plates can cross a row of units on TopMetal2, and the other three must
cross on TopMetal1, over units whose top plates they are. The row beside the channel
(the flank) therefore holds units whose bottom plates lie on VSS, as the ring's, and
whose top plates are the top plates that cross them: TOP0, TOP1 and TOP2 in the upper
flank, TOP2, TOP1 and a VSS dummy in the lower flank. Each flank unit is a load of one
unit from its top plate to VSS. In the slice's scheme (bottom-plate sampling with every
top plate at VCM, the architecture, section 2) a capacitance from a top plate to a
fixed node scales V(TOP0) - VCM and changes no decision.

The units of a top plate within each half are joined by TopMetal1 between every two
neighbours of the same top plate, across rows and columns. Sections 3 to 7 reach the
channel on TopMetal2 lanes at x 8.48 (section 3), 4.48, 12.48, 16.48 and 0.48 um
(section 7). Each lane lands through a TopVia2 on the middle column of its band, where
the lanes of the inner sections have ended, so no jog passes another lane. The lanes of
sections 6 and 7 run over the ring columns.

The channel is 12 rows high and holds no unit; the dummy ring stops at it, and each half
of the ring has its own TopVia1 from TopMetal1 to Metal5 and its own VSS label (the cell
above joins them, `joined = ["VSS"]`). From the bottom, the channel holds the drops of
the lower flank, the jogs of the group tracks into a bundle, the zone of the switches,
the jogs back out, and the drops of the upper flank and the lanes. The heights are
given in the table below, from the top of the lower flank plates (174.80 um).

| zone | from (um) | to (um) | content |
|---|---|---|---|
| lower drops | 0.0 | 2.6 | TOP1 and TOP2 down from the flank on TopMetal1, Metal5 jogs to their trunks |
| fan-in | 2.9 | 9.9 | 15 levels of jogs, 0.5 um apart |
| switches | 10.5 | 31.3 | Metal1 to Metal3 free right of x 4.95 um |
| fan-out | 31.9 | 38.9 | the same 15 levels, mirrored |
| upper drops | 39.3 | 47.5 | TOP0 to TOP2 from the flank, TOP3 to TOP7 from their lanes |

The 30 group tracks cross the switch zone packed at the left, at x -1.55 to 4.61 um,
fifteen on Metal2 and fifteen on Metal3 above them, at the tracks' pitch of 0.44 um
(M2.e and M3.e ask 0.24 um beside a 0.20 um line). Each track leaves its column at a
level of its own; the Metal2 half jogs on Metal1 and the Metal3 half on Metal3, the
leftmost track lowest, so that no jog crosses a track already in the bundle
(tests/test_capdac.py). Every top plate comes down to a Metal4 trunk right of the
bundle (x 10.80 to 16.48 um), through TopVia1, Metal5 and Via4, and TOP3 to TOP7 first
through a TopVia2 onto a TopMetal1 pad under their lanes. The Metal5 jogs that carry
each drop to its trunk run at heights of their own. The halves of TOP1 and TOP2 join on
their trunks. Below the drops of each edge, Metal3 strips on VSS shield the group tracks
from the drops and jogs of the top plates; they took the worst weight error from
-0.106 to -0.074 Cu (-0.072 Cu on the twelve-row channel).

The top plates of different sections couple through their wiring (TOP3 to TOP4 3.45 fF,
TOP4 to TOP7 2.91 fF, TOP5 to TOP6 5.91 fF). This coupling does not change a decision.
Before a section joins, its top plate floats with its bottom plates held at VIN, so it
is a load on the joined top plates; once it joins, the coupling lies inside one net. What
changes a weight is capacitance from a top plate to a bottom-plate group beyond the
group's own units, which section 5 gives for every group.

The wiring capacitance of each top plate, the sum of every extracted capacitor on the
net (the units' own 0.355 fF a unit included, the flank units' device capacitance not),
is given in the table below. It was read by `python3 -m phoslice.bench.netcap` on
signoff's extracted netlist of capdac_array
(build/signoff/slice/netlists/capdac_array.spice).

| net | units | flank loads | wiring (fF) | largest couplings (fF) |
|---|---|---|---|---|
| TOP0 | 2 | 1 | 3.380 | VSS 1.367, TOP1 0.571, TOP4 0.291, TOP3 0.283 |
| TOP1 | 2 | 2 | 4.754 | VSS 1.458, TOP2 1.322, TOP3 0.642, TOP0 0.571 |
| TOP2 | 4 | 2 | 7.843 | VSS 3.536, TOP1 1.322, TOP3 0.576, B2_0 0.548 |
| TOP3 | 8 | 0 | 11.370 | TOP4 3.454, TOP5 2.151, VSS 1.358, B3_0 1.181 |
| TOP4 | 16 | 0 | 19.737 | VSS 3.481, TOP3 3.454, TOP7 2.905, B4_0 2.657 |
| TOP5 | 32 | 0 | 34.290 | VSS 8.232, B5_0 5.971, TOP6 5.914, B5_1 2.903 |
| TOP6 | 64 | 0 | 60.268 | VSS 18.337, B6_0 12.437, substrate 7.810, B6_1 6.283 |
| TOP7 | 128 | 0 | 113.346 | VSS 38.225, B7_0 25.626, substrate 16.601, B7_1 12.702 |

The netcap figure was compared at one point with a second simulation. Testbench topcap
(`signoff sim signoff/slice.toml topcap --corner tt`) drives TOP0 of the extracted array
with every other net at 0 V and reads 22.34 fF. Three device units (C-1L, C-1R and the
flank load, 3 x 6.32 fF, hand value) plus netcap's 3.380 fF on TOP0 give 22.34 fF.

## 5. Group weights

A group's weight is its capacitance to all top plates together: its units (6.32 fF each,
the hand value of a 2 x 2 um cap_cmim) and the extracted wiring between the group and any
top plate. Its ideal share is its unit count times the array's mean unit. The own command

    python3 -m phoslice.bench.weights build/signoff/slice/netlists/capdac_array.spice --linearity

reads signoff's extracted netlist at tt and fails when a group lies more than 0.1 Cu from
its share; a weight error of 0.1 Cu is about 0.1 LSB of DNL. It refuses a unit that joins
a group to another section's top plate, a group whose unit count differs from eq. (2), a
device that is not a unit and an unreadable card. The mean unit is 6.7334 fF. The figures
are given in the table below, the largest errors first.

| group | units | to all top plates (fF) | share (fF) | error (fF) | error (Cu) |
|---|---|---|---|---|---|
| B7_0 | 64 | 430.458 | 430.940 | -0.4813 | -0.0715 |
| B6_0 | 32 | 215.047 | 215.470 | -0.4229 | -0.0628 |
| B7_5 | 2 | 13.826 | 13.467 | 0.3587 | 0.0533 |
| B7_1 | 32 | 215.143 | 215.470 | -0.3269 | -0.0486 |
| B7_4 | 4 | 27.258 | 26.934 | 0.3243 | 0.0482 |
| B4_0 | 8 | 53.583 | 53.867 | -0.2845 | -0.0423 |
| B6_3 | 4 | 27.214 | 26.934 | 0.2803 | 0.0416 |
| B7_2 | 16 | 107.992 | 107.735 | 0.2570 | 0.0382 |
| B5_2 | 4 | 27.185 | 26.934 | 0.2510 | 0.0373 |
| B7_3 | 8 | 54.098 | 53.867 | 0.2301 | 0.0342 |
| B6_5 | 2 | 13.683 | 13.467 | 0.2159 | 0.0321 |
| B3_1 | 2 | 13.256 | 13.467 | -0.2112 | -0.0314 |
| B2_1 | 2 | 13.257 | 13.467 | -0.2095 | -0.0311 |
| B4_1 | 4 | 27.105 | 26.934 | 0.1708 | 0.0254 |
| B1 | 2 | 13.317 | 13.467 | -0.1501 | -0.0223 |
| B5_1 | 8 | 53.725 | 53.867 | -0.1423 | -0.0211 |
| B5_3 | 2 | 13.605 | 13.467 | 0.1378 | 0.0205 |
| B6_2 | 8 | 54.005 | 53.867 | 0.1375 | 0.0204 |
| B6_4 | 2 | 13.593 | 13.467 | 0.1264 | 0.0188 |
| B5_0 | 16 | 107.618 | 107.735 | -0.1171 | -0.0174 |
| B2_0 | 2 | 13.363 | 13.467 | -0.1038 | -0.0154 |
| B3_2 | 2 | 13.387 | 13.467 | -0.0802 | -0.0119 |
| BC1R | 1 | 6.663 | 6.733 | -0.0702 | -0.0104 |
| B5_4 | 2 | 13.532 | 13.467 | 0.0648 | 0.0096 |
| B6_1 | 16 | 107.786 | 107.735 | 0.0511 | 0.0076 |
| B4_3 | 2 | 13.517 | 13.467 | 0.0498 | 0.0074 |
| B4_2 | 2 | 13.502 | 13.467 | 0.0349 | 0.0052 |
| B7_6 | 2 | 13.433 | 13.467 | -0.0339 | -0.0050 |
| BC1L | 1 | 6.703 | 6.733 | -0.0304 | -0.0045 |
| B3_0 | 4 | 26.908 | 26.934 | -0.0262 | -0.0039 |

Every group lies within 0.071 Cu of its share, the worst being B7_0 at -0.0715 Cu.

Three changes of the wiring brought the worst error of the first array from -0.264 Cu
(B7_0) to +0.053 Cu (B7_2), each run through the same command. Flank units whose two plates were both on
the crossing top plate put that top plate's Metal5 beside the bottom plates of the first
row (B1 and B2_0 +0.12 Cu); with their bottom plates on VSS the worst fell to -0.106 Cu
(B7_0). TopMetal1 between every two neighbours of one top plate, in place of one join
a band, gives every unit nearly the same TopMetal1 around it (worst +0.043 Cu). Group
tracks under the plates, clear of the 0.24 um gaps between plate columns and ending
above their highest unit, then a free slot between the tracks of B7_5 and B7_6 (for
their drivers' sampling, doc/drivers.md section 5), gave +0.053 Cu. The channel of section 4, with the drops of the top plates over the
group tracks, put 0.04 to 0.35 fF more on every group and took the worst to -0.106 Cu
(B7_0, whose share rose with the mean unit); the Metal3 shields under the drops brought it
to the figure above.

The weight was compared at one point with a second simulation. Testbench groupcap
(`signoff sim signoff/slice.toml groupcap --corner tt`) drives B7_2 of the extracted
array with every other net at 0 V and reads the current returned by the eight top
plates: 107.94 fF, against 107.935 fF from the command.

## 6. Linearity of the extracted weights

The command's option --linearity runs the model's linearity loop (phoslice.model.adc)
with these weights in place of the unit counts and with each top plate's load to fixed
nets (its flank units and its wiring to VSS and the substrate), 8 bits, 6 redundant
steps, 64 points an LSB. The figures are given in the table below.

| figure | value |
|---|---|
| peak DNL | 0.375 LSB |
| peak INL | 0.371 LSB |
| missing codes | none |
| samples at which the code falls back | 15 |

The wiring alone thus takes 0.38 LSB of the 0.6 LSB DNL bar before any mismatch; the
array with its one-row channel gave 0.328 and 0.278 LSB. The loop
leaves out the series switches (their charge at each join and their parasitics), the
VCM switches, the comparator's offset, noise and input capacitance, and the unit
mismatch; a group's wiring to another section's top plate counts as if every section
were joined. The linearity command on the extracted slice (slice:spec:lin_yield) will
hold all of these.

## 7. Corner crossings

The extracted array ran at the corner crossings of the plan (ff_lowv_hot, ss_cold_bcs,
ff_hot_wcs) inside testbench grpdrv_settle, outside CI (doc/drivers.md section 8). The
testbenches topcap and groupcap did not run there: signoff refuses a deck that does not
use the corner's supply, and these decks hold no supply.

## 8. Control sequence of a conversion

The testbenches of the assembled DAC take their control lines from
`python3 -m phoslice.bench.sequence CODE`, which prints one PWL source for each control
net (SAMPLE, VCMSW, SP1..SP7, and SEL and D of each of the 30 group drivers) for one
conversion along the decision path of CODE, taken from the model's search with ideal
decisions. The timing is given in the table below.

| event | time (ns) |
|---|---|
| sampling: every bottom plate at VIN, VCM switches closed, every Sp open | 0 |
| VCM switches open | 250 |
| sampler opens | 252 |
| step s (0 to 13) begins | 254 + 45 s |
| a joining section's Sp closes, then its bottom plates leave VIN | step start, +1 |
| DONE: VCM switches and every Sp close | 884 |
| every bottom plate to VSS | 889 |
| next sampling: Sp open, bottom plates to VIN | 934 |

A section that has not joined keeps its bottom plates at VIN. The edges take 0.1 ns.
The decisions are 00010101010101 for code 63 and 11101010101010 for code 192.
tests/test_sequence.py holds the order of the edges against the model's drive at every
step. The testbenches of sections 10 to 15 drive the assembled DAC (section 9) with these
sources.

## 9. Assembled DAC

The cell `capdac` (phoslice/cells/capdac.py, templates/capdac.sp.j2) is the whole DAC in
one column: the array, the 8 VCM switches and the 7 series switches in the array's
channel, 8 control buffers above the array, the 30 group drivers below it and the
sampler at the bottom. It is 19.50 x 899.88 um (x -1.75 to 17.75 um), within the
slice's 20 um, and passes drc, lvs and pex (parasitics = "rc") in `signoff run
signoff/slice.toml`. The parts are stacked as given in the table below (heights from the
built GDS).

| part | from y (um) | to y (um) | content |
|---|---|---|---|
| sampler | -440.64 | -396.89 | bootstrapped NMOS switch, COL at the bottom edge |
| group drivers | -395.69 | -5.07 | 30 drivers, grpdrv_64 lowest, the 15 grpdrv_2 nearest the array |
| track strip | -5.07 | -1.47 | the 30 Metal2 group tracks onto Metal5, 5 jog levels |
| array | -1.47 | 397.10 | capdac_array with the switches in its channel |
| control buffers | 402.42 | 458.44 | 4 rows of 2, ctlbuf_4 for Sp7 and the VCM line on top |

The switches are drawn as three device rows in one ptap ring in the channel's switch
zone (section 4): VCM switches 0 to 3 with Sp1 to Sp3, then VCM switches 4 to 6 with Sp4
and Sp5, then Sp6, VCM switch 7 and Sp7. At R7 the charge of section 7 reaches TOP0
through every series switch, so the ladder is sized as a whole; with Sp1 to Sp3 at the
least width TOP0 took 22.2 ns at ss_cold on the schematic (section 11). At DONE the VCM
switches hold the joined top plates while every bottom plate goes to VSS, which sizes
those of TOP4 to TOP7 (section 13). The sizes are given in the table below; the VCM
switches are those of the vcmsw cells.

| switch | joins | W x L (um) | fingers |
|---|---|---|---|
| Sp1 | TOP0 to TOP1 | 0.30 x 0.13 | 1 |
| Sp2 | TOP1 to TOP2 | 0.50 x 0.13 | 1 |
| Sp3, Sp4 | TOP2 to TOP3, TOP3 to TOP4 | 1.00 x 0.13 | 1 |
| Sp5 | TOP4 to TOP5 | 1.00 x 0.13 | 2 |
| Sp6, Sp7 | TOP5 to TOP6, TOP6 to TOP7 | 1.00 x 0.13 | 3 |
| VCM 0 to 3 | TOPk to VCM | 0.15 x 0.13 | 1 |
| VCM 4, 5, 6 | TOPk to VCM | 0.30, 0.50, 1.00 x 0.13 | 1 |
| VCM 7 | TOP7 to VCM | 1.00 x 0.13 | 2 |

Each buffered gate line runs down on Metal4 from its buffer through the upper half of
the array, under the units' bottom plates and clear of their Metal4 jogs, to the
switch rows. Each buffer output leaves on Metal5 at an x of its own and meets its line
through a Metal3 jog in a strip above the array. TOP0's trunk lies between two Metal4
lines on VSS, so that no gate line runs beside it. On the first draw, with the VCM gate
line beside TOP0's trunk, TOP0 coupled 3.46 fF to the VCM gate line and 1.23 fF to
Sp7's (netcap on a C-only extraction of that draw, made outside the repository). With
the shields it couples 0.14 and 0.27 fF, and 13.05 fF in all (7.21 fF to VSS).

Below the array each group track steps onto Metal5 at 0.48 um pitch, right of the
drivers' frame lines (VDD, VIN, BOT and VREF on Metal4 at x -1.75 to 2.10 um), and ends
in the strip above its driver, where a Metal3 jog meets the driver's BOT lane. The
smallest groups lie nearest the array, so that the weakest drivers see the shortest
tracks. VIN runs from the sampler through every driver on its frame line, and VDD and
VSS run the whole height at the cell's two edges.

Every port is labelled on metal in the top cell. The ports are given in the table below.

| port | function |
|---|---|
| COL | column line, sampler input |
| VIN | sampled input, common to every driver's VIN switch |
| SAMPLE | sampler control, high while tracking |
| SP1 .. SP7 | series switch controls, high joins the section |
| VCMSW | VCM switch control, high ties every top plate to VCM |
| SEL_g, D_g | control of group g's driver: SEL high selects VIN, else D high selects VREF and D low VSS |
| TOP0 .. TOP7 | top plates, TOP0 to the comparator |
| VCM, VREF | top-plate reset level and the DAC reference |
| VDD, VSS | supply and ground |

The wiring figures of this section come from `python3 -m phoslice.bench.netcap
--join-resistors build/signoff/slice/netlists/capdac.spice TOP0 --to vcmg,spg7,spg1`
on signoff's extraction.

## 10. Testbenches of the assembled DAC

The five testbenches of the assembled DAC are generated by `python3 -m
phoslice.bench.decks`, which composes the control sequence of section 8 for back-to-back
conversions and writes benches/capdac_join.sp, capdac_charge.sp, capdac_reset.sp,
capdac_sampling.sp and capdac_energy.sp. The first line of each deck says that it is
generated, and tests/test_bench_decks.py holds the committed decks equal to the
generator's. Every run starts 20 ns in the reset state (VCM switches and every Sp
closed, every bottom plate at VSS, sampler open), so that the first sampling starts from
the state that the previous conversion leaves. VCM is 0.3 V and VREF 1.0 V. Except in
capdac_sampling, COL comes from an ideal source at the centre of each code, and it moves
to the next code 5 ns after DONE.

The figures of sections 11 to 15 come from the extracted netlist (parasitics "rc")
unless a table says schematic; the schematic runs with the first switch sizes of
section 9 are kept where they show what the sizing changed. The testbenches, their
simulated time and the wall time of each schematic run (two corners at a time) are
given in the table below. A run on the extracted netlist takes 10 to 20 minutes a
corner.

| testbench | conversions | simulated (ns) | corners run | wall time, schematic (s) |
|---|---|---|---|---|
| capdac_join | 63, 127, 128, 192, then the driver steps | 3781 | all seven | 990 |
| capdac_charge | 63, 192, 63 at VCM + 50 mV | 2821 | tt, ss_cold, ff_hot | 173 |
| capdac_reset | 255, 0 | 1889 | tt, ss_cold, ff_cold | 155 |
| capdac_sampling | 255, 0, 255 | 2837 | ss_cold, ff_hot | 104 |
| capdac_energy | 63, 192 | 1888.5 | tt, ss_cold, ff_hot | 146 |

## 11. Worst join and driver steps

At step R7, Sp7 joins section 7 (128 units) to the joined top plates and section 7
leaves VIN 1 ns later. This join carries the largest series load of the search (design
review DR1). In capdac_join the time is taken from the start of the step to the last
time that TOP0, or TOP7, lies more than 0.5 LSB (VREF/512) from its level at the end of
the step, against the DAC's 15 ns. Four codes are converted. At codes 63 and 192 the two
largest groups of section 7 move one way and the rest the other, and at codes 127 and
128 the 64-unit group moves against the other 64 units. The figures of `signoff sim
signoff/slice.toml capdac_join --corner ss_cold,tt,ss_hot,sf_cold,ff_hot,ff_cold,fs_cold
-j 3 --out build/sim/capdac_join` on the extracted netlist are given in the table below,
in ns.

| corner | TOP0, code 63 | code 127 | code 128 | code 192 | TOP7, worst code | worst |
|---|---|---|---|---|---|---|
| tt | 13.30 | 10.74 | 13.12 | 11.60 | 11.10 | 13.30 |
| ss_hot | 16.25 | 11.52 | 17.41 | 16.20 | 11.84 | 17.41 |
| ss_cold | 14.85 | 13.68 | 17.01 | 15.89 | 10.60 | 17.01 |
| ff_hot | 11.26 | 9.06 | 11.35 | 9.97 | 9.83 | 11.35 |
| ff_cold | 10.41 | 8.34 | 10.29 | 8.93 | 9.16 | 10.41 |
| sf_cold | 9.47 | 13.09 | 13.26 | 12.81 | 7.84 | 13.26 |
| fs_cold | 13.13 | 7.48 | 13.61 | 12.38 | 9.83 | 13.61 |

The join misses the 15 ns budget at ss_hot and ss_cold, by 2.41 ns at ss_hot (code 128),
and meets it at tt, ff_hot, ff_cold, sf_cold and fs_cold. TOP7 settles within 11.84 ns at every corner run, and
TOP0 follows it through the series ladder. With the first ladder (Sp1 to Sp3 at 0.15
um, Sp4 0.3, Sp5 0.5, Sp6 1.0, Sp7 2 x 1.0 um) the schematic took 22.18 ns at ss_cold;
the ladder of section 9 takes 12.06 ns there on the schematic and 17.01 ns on the
extracted netlist, whose trunks, drops and switch wiring add 13 to 26 fF to each small
top plate. The miss is listed under slice:spec:t_conv. At a 17.4 ns DAC step the
conversion of the plan's budget (250 + 14 x 45 ns) grows to 250 + 14 x 47.4 = 914 ns,
within the 1000 ns of t_conv.

After the last reset of the same run every group steps from VSS to VREF and back, with
bench switches holding the eight top-plate ports at VCM. That is the drivers' worst
load, as in testbench grpdrv_settle (Group drivers, VCM switches and control buffers,
section 3). The time runs from the edge of D to the last crossing of 0.5 LSB of the
final level. The figures of the same run are given in the table below, rise / fall in
ns.

| corner | 64-unit group (B7_0) | 8-unit group (B7_3) |
|---|---|---|
| tt | 13.52 / 8.33 | 13.64 / 2.41 |
| ss_hot | 16.50 / 12.56 | 16.54 / 4.16 |
| ss_cold | 14.58 / 11.55 | 14.14 / 3.89 |
| ff_hot | 11.99 / 7.29 | 12.16 / 1.90 |
| ff_cold | 10.72 / 6.23 | 10.36 / 1.59 |
| sf_cold | 11.51 / 10.18 | 10.20 / 3.20 |
| fs_cold | 12.74 / 9.23 | 12.64 / 2.66 |

In capdac the rising steps miss 15 ns at ss_hot (16.54 ns, 8-unit group), where
grpdrv_settle on the array alone reads 12.94 ns. The Metal5 tracks over the driver stack
(0.48 um pitch, up to 390 um for B7_0) load each group, most the small ones far down the
stack; the schematic reads 9.37 ns for the same step. This miss is listed under
slice:spec:t_conv as well.

## 12. Switch charge of every step

Each series switch moves charge onto the top plates when it closes, and the VCM switches
when they open (second review case C1). In capdac_charge the control sequence runs with
every SEL held high and the VIN line held by an ideal source at the code's centre, so no
bottom plate moves and every change of a top plate comes from the switches. The charge
that a step adds is the change of the sum of units times V(TOPk) over the step, in units
of Cu VREF. A charge of Cu VREF on the 256 Cu of the joined array moves TOP0 by
VREF/256, so this unit is 1 LSB of the whole array. The figure of step B0 holds the VCM switches' opening and the sampler's, whose charge
goes into the held VIN line. The figures of `signoff sim signoff/slice.toml
capdac_charge --corner tt,ss_cold,ff_hot -j 2 --out build/sim/capdac_charge` on the
extracted netlist, on the path of code 63, are given in the table below, in LSB of the
whole array.

| step | switch | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| B0 | VCM switches open | -1.5388 | -1.2846 | -1.8141 |
| B1 | Sp1 closes | 0.1245 | 0.1022 | 0.1511 |
| R2 | Sp2 closes | 0.1243 | 0.1006 | 0.1532 |
| B2 | none | -0.0009 | -0.0009 | -0.0009 |
| R3 | Sp3 closes | 0.2304 | 0.1845 | 0.2863 |
| B3 | none | -0.0009 | -0.0009 | -0.0006 |
| R4 | Sp4 closes | 0.2688 | 0.2144 | 0.3358 |
| B4 | none | -0.0009 | -0.0009 | -0.0003 |
| R5 | Sp5 closes | 0.4654 | 0.3683 | 0.5864 |
| B5 | none | -0.0008 | -0.0009 | 0.0003 |
| R6 | Sp6 closes | 0.7200 | 0.5694 | 0.9078 |
| B6 | none | -0.0008 | -0.0009 | 0.0014 |
| R7 | Sp7 closes | 0.8620 | 0.6856 | 1.0825 |
| B7 | none | -0.0007 | -0.0009 | 0.0026 |
| all steps | | 1.2517 | 0.9351 | 1.6914 |
| TOP0 after B7 (mV) | | 4.888 | 3.653 | 6.606 |
| offset after B7, at the input | | 1.410 | 1.045 | 1.929 |

A closing NMOS draws its channel from the top plates and couples its rising gate onto
them, so each Sp raises them; the charge scales with the switch's width, and Sp7 moves
0.86 LSB at tt (5.5 fC). The VCM switches' opening lowers them by 1.54 LSB at tt, held
as an offset from the first decision on; with the first sizes (VCM switches of TOP4 to
TOP7 at 0.15 to 1.0 um, Sp1 to Sp3 at 0.15 um) the schematic gave -0.32 LSB there and
0.54 LSB for Sp7. The figure in the design review, case C1 (-1.35 fC for Sp7 at tt,
bench prim_switch), is that of the switch turning off. The steps without a switch move
less than 0.003 LSB.

The sum counts the units alone, while the wiring and the flank loads of the top plates
hold charge too, so the per-step figures read low by their share. The deck therefore
also reads the top plates' whole capacitance, from a 50 mV step of VCM in the reset
state with every switch closed, and their capacitance to the bottom plates, from the
step of the held VIN line between the first two codes. Their ratio is 1.127 at tt, 1.117
at ss_cold and 1.141 at ff_hot (1.02 to 1.03 on the schematic), and it scales TOP0's
offset after B7 to the input in the last row of the table. The offset changes from
step to step (11.63, 8.42 and 4.89 mV over R5/B5, R6/B6 and R7/B7 at tt). B6 alone sets
every transition 4k+2, so the change from R6/B6 to R7/B7 appears as DNL, beyond the
0.6 LSB bar: TOP0 falls by 3.53, 2.86 and 4.29 mV from B6 to B7 at tt, ss_cold and
ff_hot, 0.90, 0.73 and 1.10 LSB of VREF/256 before the scaling to the input. TOP0's
offset in mV is exact at every step, and it is what the linearity command adds to each
residue.

The path of code 192 gives the same figures within 0.0092 LSB (ff_hot, B0) at every
step and corner, which is below 0.05 LSB. With the bottom plates held, though, the top
plates sit near VCM at every join on both paths, while in a conversion the joined plates
sit at the step's residue. A third conversion, code 63 with VCM 50 mV higher, gives each
step's slope against the level of the top plates: -0.231 LSB/V for Sp7 at tt, -0.192 at
ss_cold and -0.291 at ff_hot. Times the change of the model's residue between the two
paths before each step, the slope estimates a change with the path of at most 0.018 LSB
(ff_hot, R3). Both figures are below 0.05 LSB.

The command

    python3 -m phoslice.bench.charge build/sim/capdac_charge --run "signoff sim ..." --out doc/capdac_charge.csv

reads the runs and writes doc/capdac_charge.csv, a table of every corner, step and path
with the charge, TOP0's offset, the slope and the model's residue, for the linearity
command. Its first line names the runs. It fails on a missing or unreadable figure.

## 13. Top plates over the reset

At DONE the VCM switches and every Sp close, and 5 ns later every bottom plate goes to
VSS (second review case C4). capdac_reset converts code 255 and then code 0 and takes
the lowest and highest voltage of the eight top plates over each window from the start
of sampling to the start of the next sampling. The bars are -0.3 V and VDD + 0.3 V. The
figures of `signoff sim signoff/slice.toml capdac_reset --corner tt,ss_cold,ff_cold -j 3
--out build/sim/capdac_reset` on the extracted netlist are given in the table below, in
volts.

| corner | code 255, lowest | code 255, highest | code 0, lowest | code 0, highest | VDD + 0.3 |
|---|---|---|---|---|---|
| tt | -0.062 | 0.605 | 0.236 | 0.507 | 1.50 |
| ss_cold | -0.039 | 0.926 | 0.227 | 0.514 | 1.38 |
| ff_cold | -0.080 | 0.536 | 0.240 | 0.500 | 1.62 |

Every top plate stays within the bars at the three corners, the lowest being -0.080 V
at ff_cold after code 255. With the reset order the eight VCM switches must draw the
charge of the array's 1.6 pF as every bottom plate falls. With the first sizes (VCM
switches of TOP4 to TOP7 at 0.15, 0.25, 0.50 and 1.0 um, Sp1 to Sp3 at 0.15 um) the
schematic went to -0.355 V at tt and -0.366 V at ff_cold, TOP4 lowest; with the sizes
of section 9 the schematic reads -0.188 V at tt. The extracted netlist dips less than
the schematic, because the resistance of the group tracks slows the bottom plates'
fall. The wrong order leaves -0.635 V at tt on the array alone (bench case_reset).

## 14. Sampling after the reset

capdac_sampling drives COL from the pixel follower of testbench sampler_settle (hv NMOS
1 x 0.5 um from 3.3 V, ccol 2 pF, 20 uA into colsink_mirror) through the sampler of
capdac (design review DR10). Code 255 is converted, code 0 is sampled after its reset
(0 after 255), converted, and code 255 is sampled after its reset (255 after 0). COL
moves to the next input 10 ns after the sampler opens, so it has settled before the
next sampling starts. The two samplings last 600 ns. The time is taken to the last
crossing of 0.5 LSB by the error of the charge that VCM gives the top plates, over the
array's capacitance, against the 250 ns budget. The figures of `signoff sim
signoff/slice.toml capdac_sampling --corner ss_cold,ff_hot -j 2 --out
build/sim/capdac_sampling` on the extracted netlist are given in the table below.

| corner | 255 after 0 (ns) | error at 250 ns (LSB) | 0 after 255 (ns) | error at 250 ns (LSB) | COL, upper input (V) | follower current (uA) |
|---|---|---|---|---|---|---|
| ss_cold | 196.3 | 0.114 | 82.8 | 0.014 | 0.985 | 18.5 |
| ff_hot | 212.9 | 0.200 | 67.8 | 0.042 | 0.998 | 20.5 |

Both cases settle within 250 ns at both corners, the worst being 255 after 0 at ff_hot,
212.9 ns; the schematic gave 170.5 ns there with the first switch sizes. At ss_cold COL
reached 0.985 V in place of 0.998 V, with 18.5 uA in the follower in place of 20 uA.
The follower's gate is set by a DC search, and the sink
carries another current in the transient. colsink_mirror joins its mirror gate to IBIAS
through a 0.3 um NMOS whose gate is at VDD, and at ss_cold (VDD 1.08 V) that switch
barely conducts at the diode's voltage, so the mirror gate keeps the level that the
earlier inputs left. The upper input at ss_cold is thus 13 mV (3.3 LSB) low, which
shortens the sampling by about ln(0.998 / 0.985) = 0.013 time constants, well under
1 ns. The column sink of the slice (unbuilt:cell:colsink) replaces this fixture.

## 15. Energy of one conversion

capdac_energy converts codes 63 and 192 and takes the energy from VREF, VDD and VCM over
each window from the start of sampling, with the array in its reset state, to the start
of the next sampling. COL is not counted. The model's VREF energy for the same switching,
`phoslice.model.energy.js_array(8, 6, "vin")` at the code's centre, is 53.254 Cu VREF^2
at both codes. It is scaled by the array's mean unit, which the deck measures as the
difference of the charge that VCM gives the top plates while sampling the two inputs,
over the difference of the inputs. The figures of `signoff sim signoff/slice.toml
capdac_energy --corner tt -j 1 --out build/sim/capdac_energy` on the extracted netlist,
and of the same testbench on the schematic with the first switch sizes (`--schematic
--corner tt,ss_cold,ff_hot`), are given in the table below, in fJ.

| netlist | corner | unit (fF) | code | VREF | VDD | VCM | total | model, VREF | VREF / model |
|---|---|---|---|---|---|---|---|---|---|
| extracted | tt | 6.766 | 63 | 1890.0 | 2195.4 | -0.7 | 4084.7 | 360.3 | 5.245 |
| extracted | tt | 6.766 | 192 | 1921.9 | 2244.1 | -0.3 | 4165.7 | 360.3 | 5.334 |
| schematic | tt | 6.321 | 63 | 363.5 | 650.1 | -0.2 | 1013.5 | 336.6 | 1.080 |
| schematic | tt | 6.321 | 192 | 329.0 | 666.6 | -1.3 | 994.3 | 336.6 | 0.977 |
| schematic | ss_cold | 6.920 | 63 | 395.1 | 508.9 | -0.1 | 904.0 | 368.5 | 1.072 |
| schematic | ss_cold | 6.920 | 192 | 365.3 | 501.2 | -0.3 | 866.2 | 368.5 | 0.991 |
| schematic | ff_hot | 5.714 | 63 | 335.8 | 1070.8 | 0.5 | 1407.1 | 304.3 | 1.103 |
| schematic | ff_hot | 5.714 | 192 | 300.8 | 1098.6 | -1.4 | 1398.0 | 304.3 | 0.989 |

On the schematic the VREF energy lies within 8 % of the model, inside the 20 % of the
comparison. On the extracted netlist it is 5.2 to 5.3 times the model, which misses the
comparison, and the DAC draws 4.1 pJ a conversion at tt against the slice's 5 pJ for
everything. The wiring of the bottom plates explains the VREF share: the wiring capacitance of the
30 groups sums to 6.0 pF (each coupling counted from both of its groups), nearly all of
it from group to group, against 1.7 pF of units. The figures come from `python3 -m
phoslice.bench.netcap --join-resistors build/signoff/slice/netlists/capdac.spice` on
the groups' nets. B7_0 alone couples 324.5 fF to the other
groups, 148.6 fF of it to B7_1: the tracks run side by side at 0.44 um pitch under the
array, on two stacked layers in the channel, and at 0.48 um on Metal5 over the driver
stack. Each group that switches against its neighbours charges that coupling from
VREF, which the model does not hold. VDD gives 2.2 pJ in place of 0.65 pJ: the eight
gate lines from the buffers (about 50 to 70 fF each over 450 um) and the drivers' inner
nodes (3 to 7 fF each) add to what the schematic drew. The miss is a finding of the
design review (A10) and stands against slice:spec:energy, which the slice's convert
deck measures.

## 16. Corner crossings

The shortest testbench of the assembled DAC, capdac_reset, ran once at the corner
crossings of the plan, on the extracted netlist, with a configuration outside the
repository that includes signoff/slice.toml and adds the three corners (ff at 1.08 V and
85 C with bcs; ss at 1.08 V and -40 C with bcs; ff at 1.32 V and 85 C with wcs). The
lowest and highest top-plate voltages over both windows are given in the table below,
in volts.

| corner | lowest | highest |
|---|---|---|
| ff_lowv_hot | -0.062 | 0.635 |
| ss_cold_bcs | -0.028 | 0.857 |
| ff_hot_wcs | -0.093 | 0.550 |

Every top plate stays within -0.3 V and VDD + 0.3 V at the crossings. No CI run repeats
them.
