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

The 8-bit array holds 256 active units, 188 dummy units in one ring, 6 units in two
flank rows beside a channel across its middle and 2 VSS dummies, with ports TOP0..TOP7,
BC1L, BC1R, B1, B2_0 .. B7_6 and VSS. drc, lvs and pex pass in `signoff run signoff/slice.toml`. Its
size is given in the table below, beside the first floor plan.

| item | first floor plan | present floor plan |
|---|---|---|
| unit grid | 6 columns x 67 rows | 5 columns x 91 rows |
| active columns | 4 | 3 |
| bounding box (um) | 22.15 x 262.07 | 19.23 x 355.67 |
| area (um2) | 5804.9 | 6839.5 |

The bounding box holds the five TopMetal2 lanes (-0.52 to 17.48 um) and the VSS tie left
of the ring (from -1.75 um), within the slice's 20 um stretch bar. The figures come from
the built GDS and signoff's figure capdac_array.area_um2.

The rows are, from the bottom: the ring, the lower half (43 rows), the lower flank, the
channel (one row without units), the upper flank, the upper half (43 rows) and the ring.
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

The channel is 11 rows high and holds no unit; the dummy ring stops at it, and each half
of the ring has its own TopVia1 from TopMetal1 to Metal5 and its own VSS label (the cell
above joins them, `joined = ["VSS"]`). From the bottom, the channel holds the drops of
the lower flank, the jogs of the group tracks into a bundle, the zone of the switches,
the jogs back out, and the drops of the upper flank and the lanes. The heights are
given in the table below, from the top of the lower flank plates (174.80 um).

| zone | from (um) | to (um) | content |
|---|---|---|---|
| lower drops | 0.0 | 2.6 | TOP1 and TOP2 down from the flank on TopMetal1, Metal5 jogs to their trunks |
| fan-in | 2.9 | 9.9 | 15 levels of jogs, 0.5 um apart |
| switches | 10.5 | 27.4 | Metal1 to Metal3 free right of x 4.95 um |
| fan-out | 28.0 | 35.0 | the same 15 levels, mirrored |
| upper drops | 35.4 | 43.6 | TOP0 to TOP2 from the flank, TOP3 to TOP7 from their lanes |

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
-0.106 to -0.074 Cu.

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
device that is not a unit and an unreadable card. The mean unit is 6.7237 fF. The figures
are given in the table below, the largest errors first.

| group | units | to all top plates (fF) | share (fF) | error (fF) | error (Cu) |
|---|---|---|---|---|---|
| B7_2 | 16 | 107.935 | 107.579 | 0.3557 | 0.0529 |
| B4_0 | 8 | 53.478 | 53.790 | -0.3115 | -0.0463 |
| B7_4 | 4 | 27.168 | 26.895 | 0.2729 | 0.0406 |
| B3_1 | 2 | 13.188 | 13.447 | -0.2597 | -0.0386 |
| B3_2 | 2 | 13.207 | 13.447 | -0.2407 | -0.0358 |
| B6_3 | 4 | 27.128 | 26.895 | 0.2328 | 0.0346 |
| B2_1 | 2 | 13.234 | 13.447 | -0.2129 | -0.0317 |
| B5_2 | 4 | 27.102 | 26.895 | 0.2072 | 0.0308 |
| B7_3 | 8 | 53.984 | 53.790 | 0.1947 | 0.0290 |
| B3_0 | 4 | 26.704 | 26.895 | -0.1904 | -0.0283 |
| B6_2 | 8 | 53.967 | 53.790 | 0.1769 | 0.0263 |
| B1 | 2 | 13.300 | 13.447 | -0.1473 | -0.0219 |
| B6_5 | 2 | 13.595 | 13.447 | 0.1473 | 0.0219 |
| B6_0 | 32 | 215.017 | 215.159 | -0.1417 | -0.0211 |
| B7_5 | 2 | 13.580 | 13.447 | 0.1323 | 0.0197 |
| B5_3 | 2 | 13.578 | 13.447 | 0.1309 | 0.0195 |
| B7_6 | 2 | 13.321 | 13.447 | -0.1264 | -0.0188 |
| B2_0 | 2 | 13.321 | 13.447 | -0.1264 | -0.0188 |
| B6_1 | 16 | 107.697 | 107.579 | 0.1172 | 0.0174 |
| B7_1 | 32 | 215.049 | 215.159 | -0.1096 | -0.0163 |
| B6_4 | 2 | 13.552 | 13.447 | 0.1047 | 0.0156 |
| BC1R | 1 | 6.620 | 6.724 | -0.1038 | -0.0154 |
| B7_0 | 64 | 430.419 | 430.318 | 0.1009 | 0.0150 |
| B5_1 | 8 | 53.696 | 53.790 | -0.0939 | -0.0140 |
| B4_1 | 4 | 26.816 | 26.895 | -0.0785 | -0.0117 |
| B4_3 | 2 | 13.490 | 13.447 | 0.0428 | 0.0064 |
| BC1L | 1 | 6.681 | 6.724 | -0.0428 | -0.0064 |
| B5_0 | 16 | 107.541 | 107.579 | -0.0383 | -0.0057 |
| B5_4 | 2 | 13.452 | 13.447 | 0.0048 | 0.0007 |
| B4_2 | 2 | 13.450 | 13.447 | 0.0027 | 0.0004 |

Every group lies within 0.053 Cu of its share, the worst being B7_2 at +0.0529 Cu.

Three changes of the wiring brought the worst error from -0.264 Cu (B7_0) to this
figure, each run through the same command. Flank units whose two plates were both on
the crossing top plate put that top plate's Metal5 beside the bottom plates of the first
row (B1 and B2_0 +0.12 Cu); with their bottom plates on VSS the worst fell to -0.106 Cu
(B7_0). TopMetal1 between every two neighbours of one top plate, in place of one join
a band, gives every unit nearly the same TopMetal1 around it (worst +0.043 Cu). Group
tracks under the plates, clear of the 0.24 um gaps between plate columns and ending
above their highest unit, then a free slot between the tracks of B7_5 and B7_6 (for
their drivers' sampling, doc/drivers.md section 5), give the figure above.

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
| peak DNL | 0.328 LSB |
| peak INL | 0.278 LSB |
| missing codes | none |
| samples at which the code falls back | 18 |

The wiring alone thus takes 0.33 LSB of the 0.6 LSB DNL bar before any mismatch. The loop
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
step. The DAC that these sources drive is not assembled yet (unbuilt:cell:capdac).
