# Comparator

## 1. Design

The comparator is a StrongARM latch with a PMOS input pair (cells comp_input and
comparator in phoslice/cells/comparator.py). While CLK is low the integration nodes DP
and DN and the latch outputs QP and QN are held at VSS. When CLK rises the tail turns
on, DP and DN charge from the pair at a rate set by INP and VCMP, and the NMOS latch
regenerates once they reach its threshold. QP goes high when INP is above VCMP. An SR
latch holds the decision on OUTP and OUTN through the next reset, and VALID is the
exclusive OR of QP and QN taken before the SR latch, so it falls in every reset. PD
high forces the internal clock CKB high, which parks the comparator in reset with the
tail off.

| port | direction | function |
|---|---|---|
| INP | analog | input, top plate of the array (near 0.3 V) |
| VCMP | analog | reference of the comparator (VCM, 0.3 V) |
| CLK | input | high to decide, low to reset |
| PD | input | high for power-down |
| TRIM0 to TRIM6 | input | offset trim code, TRIM6 the MSB, mid code 64 |
| OUTP, OUTN | output | decision, held through reset |
| VALID | output | high while QP and QN differ |
| VDD, VSS | supply | 1.08 to 1.32 V |

The input pair and tail are a cell of their own, comp_input, so that the noise
testbench can bias them statically. The devices are listed in the table below.

| device | type | W um x fingers, L um | function |
|---|---|---|---|
| pair | PMOS | 1.0 x 4 a side, 0.5 | input pair, with two dummies |
| tail | PMOS | 1.0 x 4, 0.26 | tail switch on CKB |
| latch | PMOS and NMOS | 0.5, 0.13 | cross-coupled latch |
| reset | NMOS | 0.3, 0.13 | DP, DN, QP and QN to VSS on CKB |
| clock | NMOS and PMOS | 1.0, 0.13 | CKB = NAND(CLK, not PD) |
| SR latch, VALID | NMOS and PMOS | 0.3, 0.13 and 0.6, 0.4 | decision hold and VALID |
| inverters | NMOS and PMOS | 0.15, 0.13 and 0.3, 0.13 | QPB, QNB and the PD inverter (its PMOS 0.4 long) |
| trim varactors | PMOS | 0.15 x 127 a side, 0.26 | offset trim on DP and DN |

The trim is a bank of 127 PMOS varactors on each integration node. On the DP side a
varactor's source and drain go to its trim bit, 2^k varactors for bit k. On the DN side
64 go to VDD and 63 to VSS, so mid code 64 matches the two nodes. During integration DP
and DN stay below 0.4 V, so a varactor whose source and drain are at VDD is inverted
and adds its gate capacitance, and one at VSS is depleted. One code step moves one
unit of about 0.24 fF between the nodes.

The varactors are 0.26 um long. The kit's post-layout model (pre_layout=0, which the
extracted netlist uses) gives a 0.13 um PMOS 0.043 fF between depletion and inversion,
against 0.086 fF in the schematic model, and the first layout with 0.13 um varactors
trimmed only +6.3 and -7.4 mV at tt on its extracted netlist, against +39.5 and
-34.5 mV on the schematic. At 0.26 um the post-layout model switches 0.24 fF.

The PMOS that are off in reset and power-down (tail, SR latch and VALID pull-ups, PD
inverter) are longer than minimum. At ff_hot an off lv PMOS leaks 4.3 nA/um at
0.13 um, 1.0 nA/um at 0.2 um and 0.33 nA/um at 0.5 um. An off lv NMOS leaks less at
0.13 um (1.9 nA/um) than at 0.2 um (5.4 nA/um), so the NMOS stay at minimum length.

## 2. Runs

Every figure comes from the extracted netlists (Magic, parasitics "c") of comp_input and
comparator, run with `signoff sim signoff/slice.toml BENCH` at the corners named in each
section. The testbenches are in benches/. Each starts the SR latch with OUTP low by an
initial condition (section 9).

## 3. Noise

Bench noise runs a transient of the comparator with both inputs at 0.3 V and takes the
integration time T_int from CKB falling to the first of QP and QN reaching 0.1 V, and
the drains' mean voltage at the middle of it. comp_input is then biased alone with its
drains held at that voltage, and .noise refers the noise of the pair and tail to the
input from 1 kHz to 1/(2 T_int). The hand estimate is the thermal noise of the pair over
the same band, 4kT(2/3)/(gm T_int), with gm of one side from an AC run and kT from the
noise of a 1 kOhm resistor. The row noise holds vn_rms_mv at most 1 mV at every corner,
and the row noise_hand holds the ratio of the two within a factor of 1.5 at tt. The
results of `signoff sim signoff/slice.toml noise` are given in the table below.

| corner | T_int ns | drains V | gm uS | vn_rms_mv | hand mV | ratio |
|---|---|---|---|---|---|---|
| tt | 1.11 | 0.329 | 212 | 0.316 | 0.217 | 1.46 |
| ss_hot | 1.99 | 0.324 | 139 | 0.317 | 0.219 | 1.45 |
| ss_cold | 1.97 | 0.344 | 180 | 0.228 | 0.156 | 1.46 |
| ff_hot | 0.70 | 0.299 | 240 | 0.414 | 0.279 | 1.48 |
| ff_cold | 0.65 | 0.332 | 315 | 0.295 | 0.205 | 1.44 |
| sf_cold | 1.36 | 0.316 | 216 | 0.246 | 0.171 | 1.44 |
| fs_cold | 1.72 | 0.338 | 191 | 0.234 | 0.162 | 1.44 |

The simulated noise is 1.44 to 1.48 times the hand estimate at every corner. The tt deck
of that run, run once more by hand with the band starting at 10 MHz, gave 0.295 mV, so
flicker noise adds 0.11 mV in quadrature and the thermal part alone is 1.36 times the
estimate, which takes the long-channel gamma of 2/3. The rest of the difference was not
split further.

## 4. Trim

Bench comp_trim finds the trip point with both inputs on ideal sources at trim codes 0,
63, 65 and 127, by a 12-step bisection over +-64 mV. The step is half the difference of
the trip points at 63 and 65, where the step is largest, and the range is the trip
point at codes 0 and 127. The row comp_trim_step holds the step at most 1 mV at every
corner. The results of `signoff sim signoff/slice.toml comp_trim` are given in the
table below, in mV.

| corner | step | code 0 | code 127 |
|---|---|---|---|
| tt | 0.641 | +42.3 | -39.6 |
| ss_hot | 0.453 | +29.5 | -28.0 |
| ss_cold | 0.344 | +22.6 | -21.5 |
| ff_hot | 0.953 | +62.8 | -59.0 |
| ff_cold | 0.859 | +57.6 | -53.7 |
| sf_cold | 0.484 | +32.0 | -29.9 |
| fs_cold | 0.375 | +25.5 | -24.1 |

The step at ff_hot is 5 % inside its bar. The mean step over the whole range is about
half the step at mid code at every corner, because the offset that a capacitance
imbalance gives grows more slowly than the imbalance.

## 5. Offset

Bench comp_offset runs 40 mismatch samples with fixed seeds at tt, ss_cold and ff_hot.
With both inputs on ideal sources it finds the offset at mid code by a 10-step
bisection over +-32 mV, then sets the trim by successive approximation from TRIM6 down
with both inputs at 0.3 V, and finds the residual offset at that code in the same way.
The row comp_offset holds the sigma of the residual at most 1.3 mV at each of the three
corners, and the row comp_trim_range holds that no sample's search ends at code 0 or
127. Every sample's offset before and after trim and its code are in
doc/comparator_offset.csv, written by `python3 -m phoslice.bench.offset table` from the
run `signoff sim signoff/slice.toml comp_offset`. The summary of that run is given in
the table below, in mV.

| corner | sigma untrimmed | mean untrimmed | sigma after trim | mean after trim | codes |
|---|---|---|---|---|---|
| tt | 5.35 | -2.66 | 0.22 | 0.33 | 45 to 78 |
| ss_cold | 3.77 | -1.51 | 0.11 | 0.20 | 41 to 84 |
| ff_hot | 7.48 | -4.03 | 0.26 | 0.46 | 47 to 76 |

No sample came near the ends of the code range. The trim range of section 4 is 5.7
(ss_cold, low side) to 7.9 (ff_hot) times the untrimmed sigma of the same corner. The
residual is positive on average by about half a step, since the search keeps the last
code at which the comparator still decided low. That part is a constant offset of the
converter.

## 6. Decision time, energy and kickback

Bench comp_timing drives INP from a 1.77 pF capacitor that is precharged and then left
floating, as the array's top plate is, while VCMP is an ideal 0.3 V source. The trip
point is found by a 14-step bisection of the precharge level. Four decisions then start
0.5 LSB and 0.01 LSB (1.95 mV and 39 uV at VREF 1.0 V) either side of it. The decision
time runs from CLK rising to VALID rising. The energy is the charge drawn from VDD over
one decision and its reset, times VDD. The kickback is the largest excursion of INP
times 1.77 pF, and the kickback left is the difference of INP 4.5 ns into the reset
from its precharge level. The rows comp_decision (0.5 LSB, at most 14 ns),
comp_metastable (0.01 LSB, at most 30 ns), comp_wrong (no wrong decision at 0.5 LSB)
and comp_valid_reset (VALID at most 0.1 V 4.5 ns into the reset) hold every corner. The
results of `signoff sim signoff/slice.toml comp_timing` are given in the table below.

| corner | t 0.5 LSB ns | t 0.01 LSB ns | energy fJ | trip mV | kickback fC | left fC |
|---|---|---|---|---|---|---|
| tt | 2.51 | 3.07 | 348 | -4.72 | 11.3 | 0.38 |
| ss_hot | 4.27 | 5.52 | 271 | -3.49 | 8.4 | 0.33 |
| ss_cold | 4.01 | 6.16 | 265 | -3.01 | 7.7 | 0.40 |
| ff_hot | 1.77 | 2.06 | 449 | -6.53 | 15.2 | 0.27 |
| ff_cold | 1.57 | 1.87 | 439 | -6.08 | 14.7 | 0.39 |
| sf_cold | 2.99 | 4.03 | 277 | -3.72 | 9.2 | 0.35 |
| fs_cold | 3.37 | 4.63 | 269 | -3.27 | 8.2 | 0.42 |

Every decision at 0.5 LSB was right, and VALID fell in every reset (0.28 mV at most).
At 0.01 LSB one decision of two was wrong at ss_hot and at ss_cold, which is within the
bisection's step and the noise.

With a floating 1.77 pF the trip point lies about 3 mV below that with ideal sources at
tt (-4.72 mV here against -1.62 mV in section 8), because the kickback lifts INP during
integration; on a smaller floating capacitance it lies further below, since the same
kickback charge divides by less capacitance. No bench here measures it below 1.77 pF.
The column trip mV of the table holds trip points, not shifts. The trim removes the
offset on 1.77 pF only if it is taken with the top plate floating on the joined array,
as in a conversion. A behavioural check run outside the repository (the charge of each
step as an offset Q/C_joined in the model's conversion) gave a code error of -1 to 0 LSB
and no missing code for 5.8 fC of effective kickback with the trim taken so, against 108
missing codes at twice that charge. That check counted missing codes and code error
only, not DNL. The trim, taken on the joined array, leaves the change of the offset from
R6/B6 to R7/B7, and B6 alone sets every transition 4k+2, so that change appears as DNL
(slice:spec:lin_yield).

The energy is 265 to 449 fJ a decision, against the plan's 120 fJ at 1.32 V. Both
integration nodes swing from VSS to VDD in every decision, and each carries about
100 fF: 39 fF of wiring, about 33 fF of trim varactors and the drains of the pair. At
14 decisions a conversion the comparator alone takes 4.9 pJ at tt of the 5 pJ that the
specification allows for the DAC and comparator together. This is a miss of the
specification's energy row, carried in signoff/pending.

## 7. Power-down

With PD high after one decision, the current from VDD and VCMP is 0.89 to 8.09 nA
(ff_hot), against the row comp_pd of 10 nA and the plan's comparator share of 10 nA.

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| nA | 1.77 | 2.24 | 0.89 | 8.09 | 1.72 | 1.06 | 1.12 |

At ff_hot the largest share is the tail and pair path (about 2.4 nA through the off tail
into DP and DN, which the reset switches hold at VSS), then the PD and clock gates, the
QPB and QNB inverters and the SR latch and VALID gates at 0.5 to 1.3 nA each (schematic,
device currents read at ff_hot after power-down).

## 8. Noise source

The convert deck carries the comparator's noise as a source in series with VCMP, made
by `phoslice.bench.trnoise` from vn_rms_mv of the noise run. It is ngspice's trrandom,
a Gaussian draw of vn_rms_mv rms held for one 10 ns clock period (section 9 gives why it
is not trnoise). doc/comparator_noise.csv holds vn_rms_mv of every corner and is written
by `python3 -m phoslice.bench.trnoise table` from `signoff sim signoff/slice.toml noise`.

Bench comp_trnoise, generated from the table's tt figure by
`python3 -m phoslice.bench.trnoise deck`, first finds the trip point without noise,
then applies the source and holds INP at 11 levels from -2.5 to +2.5 vn_rms_mv about
that point, 40 decisions a level. `python3 -m phoslice.bench.scurve` fits a cumulative
normal to the 440 decisions by maximum likelihood. The row trnoise_rms holds the rms of
the source over the run within 10 % of vn_rms_mv, and the row trnoise_scurve the
S-curve's sigma within 20 %. The results of `signoff sim signoff/slice.toml
comp_trnoise` at tt are given in the table below.

| figure | value |
|---|---|
| vn_rms_mv (table, tt) | 0.316 mV |
| trip point without noise | -1.62 mV |
| rms of the source over 440 draws | 0.309 mV, ratio 0.979 |
| S-curve sigma | 0.303 mV, ratio 0.957 |
| S-curve mean from the trip point | -0.002 mV |

The decisions high at each level, from -0.79 to +0.79 mV in steps of 0.158 mV, were 0,
0, 1, 9, 14, 21, 25, 33, 40, 38 and 40 of 40. The comparator itself is simulated without
noise here, so the S-curve checks that the source reaches the decision as sized.

## 9. Attempts and findings

The first trim used 0.13 um varactors, sized on the schematic, where the trim step was
0.3 to 0.9 mV and the range +-18 to +-60 mV. On the extracted netlist the same cell gave
a step of at most 0.16 mV and a range of +6.3 and -7.4 mV at tt, a sixth of the
schematic's. The extracted devices use the kit's post-layout model, whose switched
charge for a 0.13 um PMOS is half the schematic model's, and the first bank's wiring
put 64 fF on each integration node. Varactors of 0.26 um and a bank redrawn in six
columns (39 fF of wiring) gave the figures of section 4.

The first extracted run of comp_timing counted a wrong decision at 0.5 LSB at ff_hot,
and a sweep of the input showed decisions alternating over about 2 mV below the trip
point at ff_hot and ff_cold, also with ideal input sources. The operating point at
which each run starts leaves the SR latch at its metastable midpoint (OUTP and OUTN at
0.60 V), and its late fall couples into QP and QN through the extracted wiring. With
OUTP and OUTN set by an initial condition, the sweep is monotonic, with the trip point
at -2.65 mV at ff_hot. Every comparator testbench now sets them, and the convert deck
must do the same.

At ff_hot the power-down current was 9.97 nA with the off PMOS at 0.2 um. Drawing them
at 0.4 um gave 8.09 nA.

ngspice's trnoise source gives a different sequence at every run under a fixed seed (two
runs of one deck at seed 1 gave 0.836 and 0.803 mV rms for 1 mV), so the noise source
is trrandom, a Gaussian draw held for one clock period, which repeats. ngspice 45 stops
with "timestep too small" where a step of either source falls on a breakpoint of
another source, so the draws change 0.5 ns before each period and the testbench ends
off a step.

## 10. Corner crossings

noise, the shortest testbench, and with it comp_trim and comp_timing ran once at the
corner crossings of the plan, outside CI, on the extracted netlists: ff at 1.08 V and
85 C with bcs passives (ff_lowv_hot), ss at 1.08 V and -40 C with bcs passives
(ss_cold_bcs) and ff at 1.32 V and 85 C with wcs passives (ff_hot_wcs). The run was

    signoff sim CROSS.toml BENCH --corner ff_lowv_hot,ss_cold_bcs,ff_hot_wcs -j 3

where CROSS.toml includes signoff/slice.toml and adds the three corners. The comparator
holds no resistor or MIM capacitor, so ss_cold_bcs and ff_hot_wcs repeat ss_cold and
ff_hot. The figures are given in the table below.

| figure | ff_lowv_hot | ss_cold_bcs | ff_hot_wcs | bar |
|---|---|---|---|---|
| vn_rms_mv | 0.351 | 0.228 | 0.414 | at most 1 mV |
| trim step mV | 0.625 | 0.344 | 0.953 | at most 1 mV |
| trim range mV | +41.7, -39.0 | +22.6, -21.5 | +62.8, -59.0 | |
| decision at 0.5 LSB ns | 2.65 | 4.01 | 1.77 | at most 14 ns |
| decision at 0.01 LSB ns | 3.15 | 6.16 | 2.06 | at most 30 ns |
| wrong decisions at 0.5 LSB | 0 | 0 | 0 | none |
| energy fJ | 290 | 265 | 449 | plan 120 fJ |
| power-down nA | 7.03 | 0.89 | 8.09 | at most 10 nA |

Every row holds at the crossings. No CI run repeats them.
