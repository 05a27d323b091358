# Group drivers, VCM switches and control buffers

## 1. Design

Each of the 30 bottom-plate groups of the array has a three-state driver (cell grpdrv_N
in phoslice/cells/grpdrv.py). With SEL high the group's bottom plate BOT is connected to
the VIN line. With SEL low, D high drives BOT to VREF and D low drives it to VSS. Every
gate is driven from the VDD domain.

| port | direction | function |
|---|---|---|
| VIN | analog | VIN line of the array |
| BOT | analog | bottom plate of the group |
| SEL | input | high connects BOT to VIN |
| D | input | with SEL low, high for VREF and low for VSS |
| VDD, VREF, VSS | supply | VREF 1.0 V |

The output stage is a PMOS from VREF (L 0.20 um) and an NMOS to VSS, decoded by a NAND
(PG) and a NOR (NG), so that the two are never on together in steady state. The VIN
switch is a transmission gate whose PMOS has L 0.26 um: near threshold it conducts
about three times more than at 0.13 um, and with VIN at 1.0 V it leaks six times less.
In power-down (SEL and D low, bottom plates at VSS) the pull-downs of SELN, PG and NG
are off, so each is a stack of four 0.15 um devices, and the SELP pull-up is a 0.20 x
1.0 um PMOS. The kit's lv NMOS has its highest threshold at the shortest length, so the
stacks use L 0.13 um.

The sizes are listed in the table below (W um x fingers, or W um x devices in series
for the VIN switch NMOS). Groups of 1 and 2 units take grpdrv_2.

| cell | groups | output PMOS | output NMOS | VIN switch PMOS | VIN switch NMOS | size (um) |
|---|---|---|---|---|---|---|
| grpdrv_2 | 15 | 0.30 x 1 | 0.15 x 1 | 0.50 x 1 | 0.30, 2 in series | 19.50 x 11.69 |
| grpdrv_4 | 5 | 0.30 x 1 | 0.15 x 1 | 1.00 x 1 | 0.30, 2 in series | 19.50 x 11.64 |
| grpdrv_8 | 4 | 0.30 x 1 | 0.15 x 1 | 1.00 x 1 | 0.30 | 19.50 x 11.64 |
| grpdrv_16 | 3 | 0.50 x 1 | 0.15 x 1 | 1.00 x 2 | 0.40 | 19.50 x 12.34 |
| grpdrv_32 | 2 | 1.00 x 1 | 0.30 x 1 | 2.00 x 2 | 0.65 | 19.50 x 12.98 |
| grpdrv_64 | 1 | 1.00 x 2 | 0.60 x 1 | 2.00 x 4 | 1.00 | 19.50 x 12.74 |

### 1.1 Frame

Every size is drawn to one frame, so that the 30 drivers stack by abutment below the
array within the slice's width. The frame is held once in phoslice/cells/grpdrv.py
(FRAME, X_RANGE) and every size is built from it. The bounding box spans x -1.75 to
17.75 um and starts at y 0. Its Metal4 lines are listed in the table below, in cell
coordinates.

| net | x (um) | extent | label |
|---|---|---|---|
| VDD | -1.75 to -1.15 | bottom edge to top edge, via stacks onto the ntap ring | port on Metal4 |
| VIN | -0.60 to -0.20 | bottom edge to top edge | port on Metal4 |
| BOT | 0.45 to 0.85 | lowest BOT connection to the top edge | port on Metal4 |
| VREF | 1.50 to 2.10 | bottom edge to top edge | port on Metal4 |
| VSS | 17.15 to 17.75 | bottom edge to top edge, via stacks onto the ptap ring | port on Metal4 |

At the top edge BOT is 0.65 um from the VIN and VREF lines, its nearest Metal4. SEL and
D are labelled on Metal3 where their tracks end at the right edge, under the VSS line.
No shape lies on Via4, Metal5 or above, because the other drivers' bottom-plate tracks
cross the cell on Metal5. The ptap ring starts 0.25 um above the bottom edge and the
NWell of the ntap ring ends at the top edge, so a driver's NWell keeps 0.25 um from the
substrate tie of the driver above (NW.f 0.24). A stack of all six sizes in one GDS was
checked once with the kit's KLayout deck, outside CI, and is clean.

### 1.2 Layout

The cell has three device rows. In the ptap ring the lower row holds the NAND and SELP
pull-downs and the upper row the VIN switch NMOS, the output NMOS and the NOR
pull-downs. Every PMOS sits in one row in the ntap ring. The VIN switch and output
devices are placed at the left, under the VIN, BOT and VREF lines, and the logic at the
right. The rows are packed rows (phoslice/layout/packed.py): neighbouring pads on one
net are joined on Metal2, so the inner nodes of the stacks need no track, and each
remaining Metal3 track is laid at the nearest free height beside the devices it
passes. A pad under the VIN, BOT or VREF line is joined straight up to it by a via
stack. Each net on more than one track (SEL, SELN, SELP, D, PG, NG) has a Metal4 lane,
and a search places the lanes for the least height first and the least track second.

The logic lanes keep 2 um (QUIET_GAP, edge to edge) from the VIN and BOT lanes, so no
logic lane runs beside them (Design review, finding S4). The coupling of each size to
the select lines (SEL, SELN, SELP) and the whole wiring capacitance of VIN and BOT are
given in the table below (netcap on the extracted cells of `signoff run
signoff/slice.toml --only drc,lvs,pex`). A quarter to a half of each wiring figure is
VIN to BOT, which sampling does not see, because BOT follows VIN then.

| cell | VIN to select lines (fF) | BOT to select lines (fF) | VIN wiring (fF) | BOT wiring (fF) |
|---|---|---|---|---|
| grpdrv_2 | 0.079 | 0.160 | 2.81 | 2.49 |
| grpdrv_4 | 0.093 | 0.178 | 2.87 | 2.61 |
| grpdrv_8 | 0.139 | 0.162 | 2.92 | 2.69 |
| grpdrv_16 | 0.205 | 0.311 | 4.24 | 3.86 |
| grpdrv_32 | 0.267 | 0.313 | 4.75 | 4.50 |
| grpdrv_64 | 0.674 | 0.631 | 6.71 | 6.52 |

Over the 30 drivers the VIN line carries 4.0 fF to the select lines and 97 fF of wiring
in all, against 3.7 fF and 397 fF with the previous layout (netcap on its extracted
cells). On grpdrv_64 the coupling to the select lines is the largest, mostly to SELN,
the gate of its four VIN switch PMOS (0.67 fF on VIN, 0.39 fF before).

The tracks of NG and SELP keep one free track height between them and their lanes a
free slot (APART in phoslice/cells/grpdrv.py). When SEL falls, NG rises while only the
hold PMOS, turning off, keeps SELP at VDD. With the two tracks side by side SELP rose
0.29 V past VDD at ff_cold, and grpdrv_ratings read 1.606 V (section 9).

Every cell passes drc, lvs and pex in `signoff run signoff/slice.toml --only
drc,lvs,pex`, and its rings are closed (`make check-layout`). The drivers are 19.5 um
wide and 11.64 to 12.98 um tall, so the 30 of them take 355.8 um below the array. The
previous layout was 21 to 25 um wide and about 31 um tall (930 um for the 30).

### 1.3 VCM switches and control buffers

The top plates are tied to VCM through one NMOS switch each (cells vcmsw_top0 to
vcmsw_top7, built as the primitive NSwitch). Each is sized for about 4 ns on its top
plate at ss_cold. Below 0.15 um the kit's least width sets the floor, and those
switches are bare (ports on their own Metal1) to add the least capacitance to the small
top plates.

| cell | W um x fingers | form |
|---|---|---|
| vcmsw_top0 to vcmsw_top4 | 0.15 x 1 | bare |
| vcmsw_top5 | 0.25 x 1 | ptap ring |
| vcmsw_top6 | 0.50 x 1 | ptap ring |
| vcmsw_top7 | 1.00 x 1 | ptap ring |

Every control port of the slice drives one control buffer inside it (two inverters
from VDD), so their energy is drawn from the slice's VDD. ctlbuf_1 drives one series
switch (Sp1 to Sp6), ctlbuf_4 drives Sp7 or the eight VCM switches on one line. In
power-down every switch that a buffer drives is closed, so the buffer's output is high.
Its first PMOS is then off and is the long device of the group driver (0.20 x 1.0 um),
and its second NMOS, also off, is a stack of two. The cost is a slower opening edge,
which only the end of sampling sees. The buffers keep their own two-well layout, which
the group drivers no longer use, and are not drawn to the frame.

| cell | first NMOS | first PMOS | second NMOS | second PMOS | size (um) |
|---|---|---|---|---|---|
| ctlbuf_1 | 0.15 | 0.20 x 1.0 | 0.30, 2 in series | 0.60 | 8.57 x 13.14 |
| ctlbuf_4 | 0.30 | 0.20 x 1.0 | 1.00, 2 in series | 2.00 | 8.51 x 14.14 |

## 2. Runs

Every figure comes from the extracted netlists (Magic, parasitics "c") of the present
layout, through

    signoff sim signoff/slice.toml BENCH --corner tt,ss_cold,ff_hot -j 3

and, for the testbenches of the three rows below, through

    signoff sim signoff/slice.toml BENCH --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,sf_cold,fs_cold -j 3

The rows grpdrv_settle, grpdrv_rating and grpdrv_pd of signoff/slice.toml hold their
bars at every corner. Their worst over the seven corners is given in the table below.

| row | testbench | bar | worst | corner | status |
|---|---|---|---|---|---|
| grpdrv_settle | grpdrv_settle | 15 ns | 12.94 ns | ss_hot | met |
| grpdrv_rating | grpdrv_ratings | 1.6 V | 1.510 V | ff_cold | met |
| grpdrv_pd | grpdrv_leak | 30 nA | 23.20 nA | ff_hot | met |

vcmsw_settle was not rerun. It holds no group driver, and the VCM switches and control
buffers are unchanged, so its figures in section 7 stand from the previous run.

## 3. Settling and energy

In grpdrv_settle every group of the extracted array steps from VSS to VREF at 5 ns and
back at 25 ns on its own driver, with every top plate held at VCM. The time is taken to
the last crossing of 0.5 LSB (VREF / 512) of the final level, which is the bar of the
whole array applied to each group's own bottom plate. The figures are given in the table
below, rise / fall in ns.

| group (units) | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| 64 | 10.3 / 6.0 | 11.2 / 9.1 | 8.9 / 5.0 | 12.9 / 10.0 |
| 32 | 9.2 / 6.2 | 10.0 / 9.9 | 7.8 / 4.9 | 11.5 / 10.7 |
| 16 | 9.5 / 3.3 | 10.5 / 5.2 | 8.0 / 2.7 | 12.0 / 5.7 |
| 8 | 7.9 / 1.9 | 8.7 / 3.2 | 6.7 / 1.4 | 10.3 / 3.4 |
| 4 | 3.9 / 1.2 | 4.5 / 2.0 | 3.2 / 0.9 | 5.0 / 2.2 |
| 2 | 2.7 / 0.8 | 3.2 / 1.4 | 2.3 / 0.6 | 3.6 / 1.5 |
| 1 (C-1L on grpdrv_2) | 4.9 / 1.3 | 5.2 / 1.8 | 4.5 / 1.2 | 6.1 / 2.0 |
| worst | 10.3 | 11.2 | 8.9 | 12.9 |

The worst of each corner is given in the table below, in ns. Every corner's worst is
the 64-unit group's rise.

| tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| 10.28 | 12.94 | 11.24 | 8.94 | 7.82 | 8.53 | 9.60 |

Every group settles within the DAC's 15 ns at every corner. The worst is ss_hot, 12.94
ns for the 64-unit rise, 2.06 ns inside the bar. In the previous layout it was 14.08 ns,
for the 8-unit rise, which now takes 10.26 ns there. On the array with the twelve-row channel of the assembled DAC the row
grpdrv_settle reads 13.17 ns at ss_hot in `signoff run signoff/slice.toml` (the run of
.ci/run on a clean clone).

The energy that VREF gives the 64-unit group in one VSS to VREF step is compared below
with C V^2. C is the group's 64 units (the hand value of the device) plus the
capacitance of its bottom plate to the nets that do not move with it, from netcap on the
extracted array at tt: 32.3 fF to VSS, 25.9 fF to the top plates, and 7.4 fF through
the substrate (18.1 fF to a substrate node that the other bottom plates lift by 59 %),
and 6.5 fF of the driver's own BOT wiring (netcap on grpdrv_64), 72.1 fF in all. The
other bottom plates move with it here, so the 209 fF between them and B7_0 draw no
charge.

| corner | device unit (fF) | C (fF) | C VREF^2 (fJ) | simulated (fJ) |
|---|---|---|---|---|
| tt | 6.32 | 476.6 | 476.6 | 497.8 |
| ss_cold (wcs) | 6.92 | 515.0 | 515.0 | 535.9 |
| ff_hot (bcs) | 5.72 | 438.2 | 438.2 | 459.7 |

The wiring is taken at tt at every corner. The simulation draws a nearly constant 21 fJ
more than the hand figure at each corner (4.4 % at tt), as a fixed capacitance of about
21 fF on BOT would. The driver's drain junctions and overlaps on BOT, which the
extraction gives as device parameters, are such a capacitance, and the hand count leaves
them out. It was not split further, so the hand figure bounds the driver's
cross-conduction from VREF only to that 21 fJ. VDD gives the 64-unit driver 26.4 fJ at
tt over the falling step (its gates) and -3.2 fJ over the rising step.

## 4. Neighbours moving the other way

The group tracks of the array run side by side, so each group's bottom plate couples
to its neighbours' (netcap on the extracted array at tt): B7_0 to B7_1 83.5 fF, 208.8
fF from B7_0 to every other bottom plate together, 60 to 70 fF between neighbouring
tracks of section 7, and 86.4 fF on B7_5 (2 units), whose other side is a free slot.
When a neighbour steps the other way the driver must move twice that coupling. In
grpdrv_oppose each group of section 7 in turn steps while every other group steps the
other way. The figures are given in the table below, rise / fall in ns.

| group (units) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 64 (B7_0) | 14.3 / 11.8 | 15.7 / 14.5 | 12.6 / 10.4 |
| 32 (B7_1) | 17.2 / 14.1 | 18.5 / 17.9 | 15.2 / 12.4 |
| 16 (B7_2) | 25.2 / 16.3 | 26.8 / 19.3 | 22.2 / 14.7 |
| 8 (B7_3) | 30.3 / 15.3 | 32.4 / 17.3 | 26.3 / 13.9 |
| 4 (B7_4) | 24.8 / 15.3 | 26.9 / 17.3 | 21.6 / 13.9 |
| 2 (B7_5) | 15.9 / 12.2 | 17.3 / 13.6 | 13.9 / 11.0 |

The figures come from `signoff sim signoff/slice.toml grpdrv_oppose --corner
tt,ss_cold,ff_hot -j 3` on the present array (MIM unit and JS capacitor array,
section 3).

With its neighbours moving the other way, no driver meets 15 ns at ss_cold. The 8-unit
group takes 32.4 ns (34.0 ns in the previous layout) and the 64-unit group 15.7 ns
(16.5 ns before). The energy of the 64-unit group's rising step reads 915.5 fJ at tt,
against 476.6 + 2 x 208.8 = 894.2 fJ by hand, the same 21 fJ above the hand figure as in
section 3. The bench is a bound: in a conversion only the groups that the search
switches in the same step move together. The array at the slice's width puts 30 tracks
under 17 um of units, seven to a plate at the least Metal2 pitch of 0.44 um, so it has
no room to shield or space them. It is listed in signoff/pending under
unbuilt:cell:capdac.

## 5. VIN switches

On-resistance of each driver's VIN switch is measured with 1 mV across it over VIN 0 to
1.0 V (grpdrv_ron). The worst figure over the range is given in the table below.

| cell | tt (kOhm) | ss_cold (kOhm) | ff_hot (kOhm) |
|---|---|---|---|
| grpdrv_2 | 32.9 | 469 | 13.2 |
| grpdrv_4 | 24.4 | 323 | 9.6 |
| grpdrv_8 | 16.8 | 222 | 6.9 |
| grpdrv_16 | 10.3 | 132 | 4.1 |
| grpdrv_32 | 5.6 | 65.8 | 2.3 |
| grpdrv_64 | 3.2 | 34.0 | 1.3 |

At ss_cold the worst level is 0.50 to 0.52 V, where both devices of the transmission
gate sit at threshold. The 64-unit switch reads 0.85 kOhm at 0 V and 0.61 kOhm at 1.0 V.
The figures equal those of the previous layout to the digits given, as the devices
set them.

In grpdrv_sample one driver of each size starts its group at VSS and connects it to an
ideal VIN at 5 ns, at ten levels from 0.2 to 1.0 V (dense near 0.52 V). The time to the
last crossing of 0.5 LSB of the level is given in the table below, in ns.

| group (units) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 64 | 12.4 | 90.7 | 6.1 |
| 32 | 8.1 | 68.0 | 3.9 |
| 16 | 7.2 | 76.3 | 3.2 |
| 8 | 5.8 | 39.0 | 4.8 |
| 4 | 5.1 | 51.2 | 2.5 |
| 2 | 13.9 | 119.0 | 7.9 |
| 1 (C-1L on grpdrv_2) | 11.2 | 109.2 | 5.5 |

Groups without a driver are tied to VIN here, so a group's coupling to its neighbours'
tracks is charged as well. The slowest is the 2-unit group at 119.0 ns at ss_cold
(136.2 ns in the previous layout). The charge that the comparator sees is weighted by
the group, so the whole array samples faster. Through the sampler and all 30 drivers
from the pixel follower it settles in the times given in Sampler, section 5. On the
present drivers sampler_settle reads 236.2 ns at ss_hot, against 245.1 ns on the
previous ones and the 250 ns of the row sampler_sampling (`signoff sim
signoff/slice.toml sampler_settle --corner ss_hot -j 3`). Its other corners were not
run on the present drivers.

## 6. Power-down

In grpdrv_leak all 30 drivers sit with SEL and D low (bottom plates at VSS), VREF at
1.0 V and the VIN line at 1.0 V, the top of its range. The currents are given in the
table below.

| figure (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| from VDD | 0.551 | 0.063 | 13.8 |
| from VREF | -0.0003 | 0.0000 | -0.025 |
| from the VIN line | 0.115 | 0.0005 | 9.39 |
| total | 0.666 | 0.063 | 23.2 |
| total with VIN at 0 V | 0.549 | 0.063 | 13.7 |

The total at the other corners is 0.805 nA at ss_hot, 1.40 nA at ff_cold, 0.312 nA at
sf_cold and 0.157 nA at fs_cold. The drivers' share of i_pd is 30 nA at ff_hot, which
23.2 nA meets. The leakage is set by the devices and is unchanged by the new layout. In
the slice the VIN line floats in power-down, and the current from it is the sampler's
off current.

## 7. VCM switches and control buffers

In vcmsw_settle the bottom plates step from VSS to 1.0 V through 2 kOhm with every Sp
open, while each top plate is held by its VCM switch from ctlbuf_4. The switches open at
120 ns. The figures are given in the table below, from the previous run of `signoff sim
signoff/slice.toml vcmsw_settle --corner tt,ss_cold,ff_hot` (section 2).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| top plate within 0.5 LSB of VCM, worst (ns) | 26.5 (TOP6) | 59.8 (TOP5) | 20.6 (TOP6) |
| charge at opening, TOP0 / TOP7 (fC) | -0.086 / -0.662 | -0.085 / -0.600 | -0.083 / -0.710 |
| step of TOP0 at opening (LSB) | -1.01 | -0.92 | -1.07 |
| step of TOP7 at opening (LSB) | -0.18 | -0.15 | -0.22 |
| off current, top plate 0.3 V below VCM, TOP7 (nA) | 0.010 | 0.000003 | 0.739 |

Every top plate settles well within the 250 ns of sampling. The charge was taken at
one input (bottom plates at 1.0 V). Each switch opens with its top plate at VCM whatever
the input, so its charge changes little with the input and acts as an offset. On TOP0
alone it is 1.0 LSB of the first decisions, which the redundant steps must cover. Once
every section has joined, the eight charges together (-1.61 fC at tt) shift the array by
about 0.22 LSB.

In vcmsw_buffer ctlbuf_4 drives the eight VCM switch gates, a second ctlbuf_4 drives
Sp7 and ctlbuf_1 drives Sp1. The figures of the present run are given in the table
below. They equal those of the previous run, since neither cell changed.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCM line, delay rise / fall (ns) | 0.18 / 1.76 | 0.29 / 2.24 | 0.13 / 1.57 |
| VCM line, energy of one close and open (fJ) | 51.8 | 34.6 | 108.5 |
| Sp7, energy of one close and open (fJ) | 49.7 | 32.1 | 106.4 |
| Sp1, energy of one close and open (fJ) | 27.3 | 21.7 | 41.9 |
| power-down current, output high: VCM / Sp7 / Sp1 (nA) | 0.042 / 0.044 / 0.010 | 0.005 / 0.005 / 0.001 | 0.72 / 0.74 / 0.24 |
| current, output low: VCM / Sp7 / Sp1 (nA) | 0.158 / 0.158 / 0.057 | 0.007 / 0.007 / 0.003 | 8.71 / 8.71 / 3.55 |

In power-down the buffers sit with their outputs high. One ctlbuf_4 for the VCM line,
one for Sp7 and six ctlbuf_1 for Sp1 to Sp6 draw 2.9 nA at ff_hot, within the 20 nA of
buffers and the rest.

## 8. Corner crossings

grpdrv_leak and grpdrv_settle ran again on the present layout at the corner crossings
of the plan, outside CI, on the extracted netlists: ff at 1.08 V and 85 C with bcs
passives (ff_lowv_hot), ss at 1.08 V and -40 C with bcs passives (ss_cold_bcs) and ff
at 1.32 V and 85 C with wcs passives (ff_hot_wcs). The run was

    signoff sim CROSS.toml BENCH --corner ff_lowv_hot,ss_cold_bcs,ff_hot_wcs -j 3

where CROSS.toml is signoff/slice.toml under another name with the three corners
added. vcmsw_buffer was not run again at the crossings, because neither of its cells
changed, so its line gives the previous run at the crossings, made the same way. The
figures are given in the table below.

| figure | ff_lowv_hot | ss_cold_bcs | ff_hot_wcs | bar |
|---|---|---|---|---|
| 30 drivers in power-down, total (nA) | 25.3 | 0.063 | 23.2 | 30 |
| settling, worst group (ns) | 8.26 | 9.99 | 10.09 | 15 |
| 64-unit group, energy from VREF (fJ) | 459.6 | 459.2 | 536.5 | |
| VCM line buffer in power-down (nA) | 0.54 | 0.005 | 0.72 | |

At ff_lowv_hot the drivers draw 25.3 nA in power-down, more than at ff_hot (23.2 nA),
because VREF (1.0 V) then lies closer to VDD (1.08 V) and the output PMOS sits less far
beyond cut-off. It meets the bar. No block is mended for the crossings.

## 9. Device ratings

The testbench grpdrv_ratings holds grpdrv_64 on its group (534.7 fF to ground) and on
233 fF of coupling to the other bottom plates, which a source steps the other way in
2 ns. These are the figures of the first array at ss_cold. The present array gives 530.3
fF and 209 fF (section 3), less than the bench holds. It resets the group to VSS,
samples VIN at 1.0 V and at 0.5 V, steps the group to VREF and back with 0.1 ns edges on
SEL and D, and ends in power-down. The own reader `python3 -m phoslice.bench.ratings
--cell grpdrv_64` takes the largest voltage across every terminal pair of every device
in each mode, with 2 ns of overlap at each edge. The row grpdrv_rating holds the worst
pair against 1.6 V at every corner. The figures of the run are given in the table below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest voltage across a terminal pair (V) | 1.404 | 1.311 | 1.505 |
| where | X28 drain to source, 120.09 ns | X28 drain to source, 120.10 ns | X17 gate to bulk, 100.21 ns |
| largest gate to bulk with the channel inverted (V) | 1.383 | 1.286 | 1.497 |
| pairs beyond 1.6 V | 0 | 0 | 0 |

The worst of each corner is given in the table below, in V.

| tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| 1.404 | 1.305 | 1.311 | 1.505 | 1.510 | 1.295 | 1.282 |

X17 is the VIN switch NMOS, whose gate is SELP. When SEL falls at 100 ns, NG rises while
the hold PMOS that keeps SELP at VDD turns off, and SELP reaches VDD + 0.19 V at ff_cold
(1.32 V) before the SELP pull-down takes it low. The margin to 1.6 V is 90 mV there. In
the same run on the first packed layout, with the NG and SELP tracks side by side, SELP
reached VDD + 0.29 V and the row failed at 1.606 V at ff_cold and 1.603 V at ff_hot, so
their tracks were moved apart (section 1.2). X28 is the NOR NMOS on SEL at NG. The
falling SEL edge at 100 ns leaves its inner node 0.25 V below VSS, and at 120 ns the
rising D edge lifts NG 0.08 V above VDD before it discharges. A slower edge in the
slice, from its control buffer, lowers both overshoots. The figures here hold for the
0.1 ns edges of the bench.

The row holds grpdrv_64 alone. The same testbench was run once on grpdrv_2, outside CI,
with the load of B7_5 set by hand: 25 fF to ground and its 86.4 fF to the other bottom
plates, stepped the other way in 2 ns. The run was

    signoff sim CHECK.toml ratings2 --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,sf_cold,fs_cold -j 3

where CHECK.toml is signoff/slice.toml with one more testbench, a copy of grpdrv_ratings
with only the driver, the two capacitors and the reader's --cell changed. It is a miss.
When D rises at 120 ns and the neighbours fall, BOT is pulled to -0.45 V at tt, and
the output PMOS sees 1.651 V from BOT to its bulk at VDD. The worst of each corner is
given in the table below, in V, with the previous layout's where it was run.

| layout | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| present | 1.651 | 1.603 | 1.594 | 1.701 | 1.683 | 1.487 | 1.530 |
| previous | 1.614 | | 1.540 | 1.676 | | | |

The previous layout fails the same case. The present one fails by more, which fits the
loss of the BOT wiring to VIN (8.5 fF before, 0.75 fF now) that holds BOT against the
step in this testbench. The load is a bound, since the neighbours' own drivers step more
slowly than 2 ns, and the miss is left open for the assembled DAC, whose groups and
edges decide it.
