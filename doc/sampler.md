# Sampler

## 1. Design

The sampler connects COL to the DAC's VIN line through a bootstrapped NMOS (cell
sampler in phoslice/cells/sampler.py). While SAMPLE is high the switch's gate G sits at
VIN plus the charge of a boost capacitor; while SAMPLE is low G is at VSS. No PMOS
touches COL, so the switch stays off when the pixel follower lifts COL above VDD in
power-down.

| port | direction | function |
|---|---|---|
| COL | analog | column line, drain of the switch |
| VIN | analog | DAC input line, source of the switch |
| SAMPLE | input | high to track, low to hold (VDD domain) |
| VDD, VSS | supply | 1.08 to 1.32 V |

The devices are listed in the table below. Every device has L 0.13 um.

| device | W um x fingers | drain, gate, source, bulk | well | function |
|---|---|---|---|---|
| MS | 1.0 x 4 | COL, G, VIN, BP | isolated p-well on BP | sampling switch |
| MIN | 0.5 x 1 | BP, G, VIN, BP | isolated p-well on BP | ties BP to VIN while tracking |
| MZS, MZT | 1.0, 0.6 | Z, T / G, BP, BP | isolated p-well on BP | turn MP on |
| MC | 1.0 x 1 | G, VDD, X, X | isolated p-well on X | cascode of the gate pull-down |
| MD | 1.0 x 2 | X, NS, VSS, VSS | substrate | gate pull-down |
| MBPD | 1.0 x 1 | BP, ND, VSS, VSS | substrate | BP to VSS in hold |
| MTP | PMOS 0.6 x 1 | TP, G, VDD, TP | NWell on TP | charges the boost capacitor to VDD |
| MP, MZH | PMOS 1.0, 0.5 | G, Z, TP / Z, G, TP | NWell on TP | TP onto G, and its hold |
| I1 to I4 | 0.5 / 0.5 to 1.0 | SAMPLE to NS, T, NSB, ND | substrate, NWell on VDD | control inverters |
| boost capacitor | 32 MIM units, 213 fF at tt | TP, BP | | |

In hold, ND holds BP at VSS and MTP charges TP to VDD, so the boost capacitor stores
VDD. When SAMPLE rises, T pulls Z to BP, MP connects TP to G, and MIN ties BP to VIN, so
G follows VIN + VDD x 213 / (213 + C_G). When SAMPLE falls, MD pulls G to VSS through
the cascode MC, whose gate sits at VDD. ND follows NS by two inverters, so BP reaches
VSS only after G has fallen.

The switch MS and MIN sit in an isolated p-well (nBuLay under a ring of NWell) whose
bulk is BP. While tracking, BP equals VIN, so the switch has no body effect and its
gate to bulk is the boost voltage. With the bulk at VSS instead, the gate would pass
VIN plus a threshold (at VSB 1.0 V) to its bulk as the channel turns off: 1.59 V at
ss_cold if the channel is taken as inverted above 0.6 V, 1.69 V at 0.7 V, and the
model's own threshold there is 0.61 V at VDS 1.2 V. Section 6 gives that attempt.
The cascode MC sits in a second isolated p-well on its source X, because its drain G
reaches VIN + VDD, which a junction to VSS can't stand (VDB_MAX 1.6 V).

The cell is 19.50 x 43.75 um. It is placed at the bottom of the stack of group drivers
under the capacitor array, within the slice's width, and the drivers' full-height
Metal4 lines of VDD, VIN and VSS land on its own at the top edge. The frame is written
once, as FRAME and X_RANGE in phoslice/cells/sampler.py, and the ports are given in the
table below (cell coordinates, um).

| port | layer | x | y |
|---|---|---|---|
| VDD | Metal4 line | -1.75 to -1.15 | to the top edge, 43.75 |
| VIN | Metal4 line | -0.60 to -0.20 | to the top edge |
| VSS | Metal4 line | 17.15 to 17.75 | to the top edge |
| COL | Metal4 line | -1.75 to -1.55 | from the bottom edge, 0 |
| SAMPLE | Metal3 track of I1N's gate | 10.52 to 11.32 | 30.89 to 31.09 |

Every shape lies within x -1.75 to 17.75. No other metal reaches the top edge, so
nothing comes within 0.6 um of the three lines there.

The boost capacitor fills the bottom 13.6 um. Its 32 units share one Metal5 bottom
plate, so they sit at the MIM spacing of 0.6 um (2.6 um pitch) instead of the 3.44 x
3.90 um pitch of separate plates. Seven units make a row and the top row holds four.
Their TopMetal1 pads are closer than TM1.b allows, so they are joined into one sheet.
The capacitor takes 18.8 x 13.6 um, against 13.5 x 31.0 um before.

The blocks stand in three tiers above the capacitor. MC's isolated well and the PMOS row
on VDD form the first, the TP well and the NMOS rows the second, and the switch's
isolated well the third. The rows on G (MC, the TP well and the switch) are stacked at
the left, so that one Metal4 column through MC's drain, MP's drain and the switch's
first gate carries G. The inverter nets run on short Metal4 columns, 0.8 um apart,
between the NMOS and PMOS rows at the right. TP reaches its well on a TopMetal1 strap
and BP the switch's well on a Metal5 strap, both from the capacitor's top edge. COL
runs down between the VDD and VIN lines and then beside the capacitor to the bottom
edge, where the column line comes in. The switch's source track lies between the Z and
COL tracks, so BP's track is one track away from VIN.

Every isolated well is 2.5 um (BLOCK_GAP) from its neighbours. The NMOS rows sit 0.6 um
above the PMOS row on VDD (NW.f 0.24 um), and the capacitor's plate 1.0 um below the
first tier. The cell passes drc, lvs and pex in `signoff run signoff/slice.toml --only
drc,lvs,pex`, and its seven rings pass `make check-layout`.

The wiring capacitance of the nets that move with VIN while the switch tracks is given
in the table below. The figures come from `python3 -m phoslice.bench.netcap` on the
extracted cell of each layout (build/signoff/slice/netlists/sampler.spice after the
sign-off run above).

| net | 25.17 x 82.76 um layout (fF) | 19.50 x 43.75 um layout (fF) |
|---|---|---|
| VIN | 4.99 | 6.87 |
| G | 17.10 | 8.97 |
| TP | 20.44 | 13.07 |
| BP | 35.27 | 20.11 |

VIN carries 1.9 fF more than before, on its line to the top edge and on its track
beside COL's. VIN to COL is 4.03 fF (3.34 fF before) and VIN to BP 1.32 fF (1.04 fF
before).

## 2. Runs

Every figure comes from the extracted netlists (Magic, parasitics "c") of the layout in
section 1. The rows sampler_ron, sampler_off, sampler_rating and sampler_sampling of
signoff/slice.toml hold the bars at every corner of the specification, and every bench
was run at all seven. The testbenches are in benches/. The group drivers and the
capacitor array under sampler_settle and sampler_pedestal are those described in "Group
drivers, VCM switches and control buffers", section 1, and "MIM unit and JS capacitor
array", section 3.

## 3. On-resistance and leakage

On-resistance is measured with COL 10 mV above VIN while VIN ramps from 0 to 1.0 V
over 1 us (sampler_ron). The figures in the table below come from the run

    signoff sim signoff/slice.toml sampler_ron --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,sf_cold,fs_cold -j 3

| corner | worst over 0..1.0 V (kOhm) | at 0 / 0.5 / 1.0 V (kOhm) |
|---|---|---|
| tt | 0.240 | 0.223 / 0.231 / 0.240 |
| ss_hot | 0.368 | 0.333 / 0.350 / 0.368 |
| ss_cold | 0.342 | 0.304 / 0.322 / 0.342 |
| ff_hot | 0.216 | 0.202 / 0.207 / 0.216 |
| ff_cold | 0.180 | 0.170 / 0.175 / 0.180 |
| sf_cold | 0.341 | 0.300 / 0.319 / 0.340 |
| fs_cold | 0.281 | 0.254 / 0.267 / 0.281 |

The bar is 2 kOhm at every corner, and the worst corner (ss_hot) meets it by a factor
of 5.4. On the 25.17 um layout the worst was 0.454 kOhm at ss_cold. G and TP now carry
less wiring, so the boost voltage is higher.

Off leakage is the current out of COL with SAMPLE low and VIN at 0 V (sampler_leak).
The figures in the table below come from the run

    signoff sim signoff/slice.toml sampler_leak --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,sf_cold,fs_cold -j 3

| corner | COL 1.0 V (nA) | COL 1.30 V (nA) | COL 1.45 V (nA) |
|---|---|---|---|
| tt | 0.090 | 0.112 | 0.124 |
| ss_hot | 0.110 | 0.133 | 0.145 |
| ss_cold | 0.0002 | 0.0006 | 0.0013 |
| ff_hot | 6.18 | 7.42 | 8.03 |
| ff_cold | 0.020 | 0.028 | 0.035 |
| sf_cold | 0.0006 | 0.0014 | 0.0025 |
| fs_cold | 0.0065 | 0.0103 | 0.0139 |

The sampler's share of i_pd is 15 nA at ff_hot, which 8.03 nA meets. The leakage is
that of the devices and did not change with the layout.

## 4. Device ratings

The testbench sampler_ratings tracks three samples (COL at 1.0, 0 and 0.5 V, VIN reset
to VSS before each) on 1.77 pF with 0.1 ns SAMPLE edges, holds between them with COL
stepped to 0 and 1.45 V, and ends in power-down with COL at 1.45 V. The own reader
`python3 -m phoslice.bench.ratings` takes every MOS device of the extracted sampler
from the netlist and the largest voltage across each terminal pair in each mode from
the transient, edges included. A gate-to-bulk voltage is set apart while the channel is
inverted (gate beyond source or drain by 0.6 V). The mode windows overlap by 5 ns at
each SAMPLE edge, so an edge counts in both modes. The table below gives, for each
device, the largest magnitude over the seven corners and every mode, in volts, from the
run

    signoff sim signoff/slice.toml sampler_ratings --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,sf_cold,fs_cold -j 3

| device | GS | GD | DS | DB | SB | GB | worst pair, corner | GB, channel inverted |
|---|---|---|---|---|---|---|---|---|
| I1N | 1.33 | 1.32 | 1.35 | 0.00 | 1.35 | 0.59 | DS, ff_cold | 1.32 |
| I2N | 1.34 | 1.35 | 1.38 | 0.00 | 1.38 | 0.59 | DS, ff_cold | 1.35 |
| I3N | 1.34 | 1.35 | 1.42 | 0.00 | 1.42 | 0.59 | DS, ff_cold | 1.35 |
| I4N | 1.39 | 1.42 | 1.39 | 0.00 | 1.39 | 0.59 | GD, ff_cold | 1.42 |
| MBPD | 1.39 | 1.39 | 1.01 | 0.00 | 1.01 | 0.57 | GS, ff_hot | 1.39 |
| MD | 1.34 | 1.35 | 1.30 | 0.00 | 1.30 | 0.59 | GD, ff_cold | 1.35 |
| I1P | 1.33 | 1.32 | 1.34 | 0.00 | 1.34 | 0.59 | DS, ff_hot and ff_cold | 1.32 |
| I2P | 1.34 | 1.34 | 1.37 | 0.00 | 1.37 | 0.60 | DS, ff_cold | 1.34 |
| I3P | 1.34 | 1.34 | 1.40 | 0.00 | 1.40 | 0.60 | DS, ff_cold | 1.34 |
| I4P | 1.39 | 1.40 | 1.41 | 0.00 | 1.41 | 0.60 | DS, ff_cold | 1.40 |
| MS | 1.45 | 1.19 | 1.45 | 1.01 | 1.45 | 0.82 | GS, every corner | 1.19 |
| MIN | 1.19 | 1.19 | 1.01 | 1.01 | 0.00 | 0.60 | GS, ff_hot | 1.19 |
| MTP | 1.41 | 1.39 | 0.83 | 0.83 | 0.00 | 0.60 | GS, ff_cold | 1.41 |
| MP | 1.36 | 1.20 | 1.41 | 0.00 | 1.41 | 0.60 | DS, ff_cold | 1.20 |
| MZH | 1.36 | 1.41 | 1.20 | 0.00 | 1.20 | 0.60 | GD, ff_cold | 1.41 |
| MZS | 1.49 | 1.50 | 1.33 | 0.00 | 1.33 | 0.60 | GD, ff_cold | 1.50 |
| MZT | 1.36 | 1.19 | 1.33 | 0.00 | 1.33 | 0.60 | GS, ff_cold | 1.19 |
| MC | 1.39 | 1.39 | 1.57 | 0.00 | 1.57 | 0.60 | DS, ss_cold | 1.39 |

Drain and source are named as in the extracted netlist. As a hand check, MS reads
1.45 V from gate to source in hold: the extracted netlist names COL the source of MS,
COL sits at 1.45 V and G at VSS, so the figure is COL less G, as it should be.

The worst pair of the row sampler_rating at each corner, from the same run, is given in
the table below.

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| largest terminal-pair voltage (V) | 1.541 | 1.524 | 1.575 | 1.492 | 1.542 | 1.560 | 1.504 |

The largest voltage is 1.575 V at ss_cold, from the drain to the source of the cascode
MC, against 1.6 V. MC's drain is G, at VIN plus the boost voltage while the switch
tracks, and its source X floats one threshold below VDD. With less wiring on G the boost
voltage is higher than on the 25.17 um layout, where this pair read 1.47 V over tt,
ss_cold and ff_hot and 1.49 V over the seven corners. The row is met at every corner,
with 25 mV to spare at ss_cold. Gate to bulk while inverted stays within 1.50 V, so no
device needs the exception for an inverted channel.

## 5. Sampling and pedestal

The testbench sampler_settle drives COL from the pixel follower of the plan (hv NMOS
1 x 0.5 um from 3.3 V) with ccol 2 pF and 20 uA through colsink_mirror. The extracted
array holds its 30 groups on their group drivers and every top plate on VCM. Until
100 ns the drivers hold the bottom plates at VSS. At 100 ns SEL and SAMPLE rise. The
sampled charge is the charge that VCM gives the top plates, so its error, scaled by the
final VIN, is the error that the comparator sees. COL is set to 0.5 V, where the
drivers' VIN switches are weakest, and to 1.0 V. The figures in the table below come
from the run

    signoff sim signoff/slice.toml sampler_settle --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,sf_cold,fs_cold -j 3

| corner | settled to 0.5 LSB, COL 0.5 / 1.0 V (ns) | error at 250 ns, COL 0.5 / 1.0 V (LSB) |
|---|---|---|
| tt | 178.0 / 194.0 | 0.074 / 0.110 |
| ss_hot | 215.0 / 243.2 | 0.230 / 0.430 |
| ss_cold | 208.4 / 188.1 | 0.202 / 0.085 |
| ff_hot | 177.1 / 202.0 | 0.071 / 0.142 |
| ff_cold | 131.3 / 145.4 | 0.005 / 0.011 |
| sf_cold | 157.8 / 165.7 | 0.029 / 0.032 |
| fs_cold | 157.2 / 166.8 | 0.099 / 0.110 |

Against the budget of 250 ns, the worst corner, ss_hot with COL at 1.0 V, leaves 6.8 ns
(Design review, DR10). On the 25.17 um layout the same bench read 245.1 ns there. The
new routing puts 1.9 fF more on VIN but 8.1 fF less on G, 7.4 fF less on TP and 15.2 fF
less on BP, and all four move with VIN while the switch tracks.

These figures were taken with the drivers of the first layout and the array with a
one-row channel. With the framed drivers and the twelve-row channel of the assembled DAC
(Capacitor array, section 4), the row sampler_sampling reads 236.39 ns at ss_hot in
`signoff run signoff/slice.toml` (the run of .ci/run on a clean clone).

The first layout of the group drivers ran SEL and its two inverted copies on Metal4
beside the VIN and BOT lanes. That wiring added about 16 fF a driver to VIN and BOT, and
with the drivers' devices 626 fF on the VIN line beside the array's 2086.5 fF, and
sampling took 251.4 ns at ss_hot on the first array. With 2 um of quiet lane on each
side of VIN and BOT ("Group drivers, VCM switches and control buffers", section 1) the
coupling of grpdrv_64 to the select lines falls from 3.9 to 0.3 fF on VIN and from 4.8
to 0.2 fF on BOT (netcap on the extracted cells of both layouts), and sampling took
240.4 ns on the first array. VIN and BOT are one node while sampling, so the coupling
between them that the lanes now carry is not charged.

The hold pedestal is the step of VIN from 1 ns before to 50 ns after the hold edge, with
the extracted array on VIN and COL from an ideal source (sampler_pedestal). The figures
in the table below come from the run

    signoff sim signoff/slice.toml sampler_pedestal --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,sf_cold,fs_cold -j 3

| VIN (V) | tt (mV) | ss_hot (mV) | ss_cold (mV) | ff_hot (mV) | ff_cold (mV) | sf_cold (mV) | fs_cold (mV) |
|---|---|---|---|---|---|---|---|
| 0 | -2.34 | -1.73 | -1.49 | -3.88 | -3.11 | -1.72 | -1.86 |
| 0.25 | -2.89 | -2.30 | -2.10 | -4.00 | -3.64 | -2.35 | -2.45 |
| 0.5 | -3.45 | -2.88 | -2.70 | -4.48 | -4.17 | -2.95 | -3.06 |
| 0.75 | -4.04 | -3.46 | -3.30 | -5.00 | -4.74 | -3.57 | -3.67 |
| 1.0 | -4.63 | -4.04 | -3.89 | -5.56 | -5.34 | -4.18 | -4.27 |
| largest (LSB) | 1.19 | 1.03 | 0.99 | 1.42 | 1.37 | 1.07 | 1.09 |
| change over 0..1.0 V (LSB) | 0.59 | 0.59 | 0.61 | 0.43 | 0.57 | 0.63 | 0.62 |
| gain error (%) | -0.23 | -0.23 | -0.24 | -0.17 | -0.22 | -0.25 | -0.24 |
| bow, end-point line removed (LSB) | 0.009 | 0.002 | 0.003 | 0.077 | 0.013 | 0.002 | 0.004 |

The pedestal is mostly an offset and a gain error of -0.17 to -0.25 %. What is left
after the end-point line is an INL of 0.08 LSB at ff_hot, where the pedestal at 0 V is
larger than the line through its ends. The linearity command does not carry it yet.
The pedestal is about a tenth larger than on the 25.17 um layout (1.07 LSB at tt, 1.27
LSB at ff_hot), because the higher boost voltage leaves more channel charge on the
switch at the hold edge.

## 6. Attempts

The first layout had MS and MIN on a substrate bulk at VSS. It met Ron (0.91 kOhm at
ss_cold, 0.45 at tt) and leakage (8.03 nA at ff_hot), but as the gate falls at the hold
edge with VIN at 1.0 V, the gate to bulk of MS reached 1.587 V at ss_cold at the moment
its gate-to-source voltage fell below 0.6 V. The figure follows the threshold taken for
inversion (1.47 V at 0.5 V, 1.69 V at 0.7 V, 1.79 V at 0.8 V), and the lv NMOS has a
threshold of 0.61 V at VSB 1.0 V at ss_cold. The design was therefore within the rating
only by the choice of threshold. Moving MS and MIN into the isolated p-well on BP made
gate to bulk the boost voltage alone (1.18 V at most) and halved Ron through the lost
body effect.

## 7. Corner crossings

sampler_ron, sampler_leak and sampler_ratings ran once at the corner crossings of the
plan, outside CI, on the extracted netlists: ff at 1.08 V and 85 C with bcs passives
(ff_lowv_hot), ss at 1.08 V and -40 C with bcs passives (ss_cold_bcs) and ff at 1.32 V
and 85 C with wcs passives (ff_hot_wcs). The run was

    signoff sim CROSS.toml BENCH --corner ff_lowv_hot,ss_cold_bcs,ff_hot_wcs -j 3

where CROSS.toml includes signoff/slice.toml, and with it the locked limits, cells and
testbenches, and adds the three corners. The figures are given in the table below.

| figure | ff_lowv_hot | ss_cold_bcs | ff_hot_wcs | bar |
|---|---|---|---|---|
| Ron, worst over 0..1.0 V (kOhm) | 0.308 | 0.381 | 0.211 | 2 |
| off current, COL at 1.45 V (nA) | 8.03 | 0.0013 | 8.03 | 15 |
| largest terminal-pair voltage (V) | 1.450 | 1.544 | 1.530 | 1.6 |

Every figure meets its bar. Ron at ss_cold_bcs (0.381 kOhm) is the largest of any
corner, because bcs passives leave less boost capacitance against the fixed gate
parasitics. No block is mended for the crossings.
