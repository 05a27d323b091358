..
   ==============================================================================
   design_review.rst
   Review table of the Phoslice column readout slice
   ==============================================================================

Design review
=============

1. Reviews
----------

The slice was reviewed four times. The first plan was read by three reviewers, one
for ordinary operation, one for limits and mode changes and one for budgets (findings
DR1 to DR9). A second reading of the plan and the specification gave cases C1 to C5.
The plan revised after the built primitives were measured was read once more
(DR10 to DR14). The flow, model and primitives as built were then probed check by check
on a clean clone (FR1 to FR5). Building the sampler and the group drivers gave S1 to
S4, and the capacitor array at the slice's width A1 to A4. The change of the slice's
floor plan that A4 asks for was read by one reviewer with the requirements and the plan
(A5 to A7). Building the comparator gave K1 to K8. No limit was eased in any round.

Severity is given in three grades:

- high: a binding row of the specification, or a device rating, fails as designed;
- medium: a figure or check of the project can read a wrong value or pass wrongly, or a
  planned fault cannot be caught;
- low: a document or a budget line is wrong, with no effect on a figure.

A finding whose part is not built yet names the row of signoff/pending that carries it.
A run is named as it was made, ``signoff sim signoff/slice.toml BENCH --corner C`` on
the extracted netlist, unless the row says otherwise.

2. Plan findings
----------------

The findings on the plan, with the fix that the plan took and the test or run that
covers each, are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - Top-plate switches can't settle at the 1.08 V cold corners. A minimum
       transmission gate at mid-rail is 0.45 to 0.74 MOhm at ss_cold, so step R7 needs
       1.5 us to settle to 0.5 LSB.
     - high
     - VCM at most 0.3 V, NMOS series and VCM switches, PMOS-input comparator. Ron of
       Sp7 at most 3.5 kOhm at ss_cold.
     - Bench prim_switch on nsw_sp7 at ss_cold gives 1.62 kOhm at 0.3 V
       (doc/primitives.md). Bench capdac_join on the extracted capdac (``signoff sim
       signoff/slice.toml capdac_join``, doc/capdac.md section 11): TOP0 within 0.5
       LSB after the R7 join in 13.30 ns at tt, 17.01 ns at ss_cold and 17.41 ns at
       ss_hot, a miss of the 15 ns DAC budget at the ss corners, listed under
       slice:spec:t_conv.
   * - DR2
     - Floating top plates of sections not yet appended leave the rails when shared
       bottom plates swing by VREF (a top plate at 0.3 V reaches -0.7 V).
     - high
     - Sections not yet appended keep their bottom plates at VIN, through three-state
       drivers on each of the 30 groups.
     - The array has 30 group nets for this (doc/capdac.md). The convert deck's
       extreme top-plate voltages are not run yet: unbuilt:cell:capdac,
       unbuilt:cell:slice.
   * - DR3
     - Sampling time had no budget and IBIAS was about ten times too low: 650 ns at
       2 uA at ss_cold with ccol 2 pF.
     - high
     - Sampling budget, IBIAS floor and switch resistance, as tightened by DR10.
       Bottom plates reset to VSS at DONE and in power-down.
     - Not run yet. The convert deck runs code 0 after 255 and 255 after 0:
       slice:spec:t_conv, unbuilt:cell:colsink.
   * - DR4
     - The fault tail_min can fail neither named row, because a clocked FSM fixes
       t_conv and a smaller tail lowers the static noise.
     - medium
     - Self-timed phases (VALID plus a DAC delay); tail_min is held against
       spec:t_conv, or stays a listed miss after a hand estimate.
     - Not built yet: unbuilt:fault:tail_min.
   * - DR5
     - The fault irregular_dropped changes no converted code on error-free decisions,
       so carry_codes at mid-code inputs still passes.
     - medium
     - An Icarus test of rtl/sar_fsm.v against the model: numerator at every step, on
       every code and every path with up to one wrong decision a step.
     - The model's own every-path test of eq. (6) is tests/test_model_search.py. The
       FSM and its test are not built yet: unbuilt:fsm:sar,
       unbuilt:fault:irregular_dropped.
   * - DR6
     - i_pd can't pass as planned. The IBIAS diode leg stayed on in power-down (at
       least 0.6 uA), and a sum of every pin's magnitude counts each leak twice.
     - high
     - PD opens every leg of the sink and the bench's IBIAS source stops with PD.
       i_pd is the total current into the slice from every pin but VSS.
     - Bench prim_mirror: colsink_mirror in power-down takes 0.48 nA into COL at
       1.0 V at ff_hot (doc/primitives.md). The powerdown deck is not built:
       slice:spec:i_pd.
   * - DR7
     - The linearity command as planned needs about 5,600 solutions a sample, 12 min
       to 1 h, far over the CI budget.
     - medium
     - Eight AC runs a sample by reciprocity (1 A into TOP0, 0 V sources on every
       group), VIN and VCM terms by charge conservation.
     - Not built yet: slice:spec:lin_yield.
   * - DR8
     - The noise deck and trnoise need nets that are not ports: no DC state of a
       StrongARM is its integration point, and trnoise on VCM is sampled twice.
     - medium
     - comp_input is a cell of its own, biased statically by the noise deck. The
       comparator reference is its own port VCMP, where trnoise sits.
     - Bench noise at every corner: 0.228 to 0.414 mV (ff_hot), row noise, and
       0.316 mV at tt against 1.46 times the hand estimate, row noise_hand
       (doc/comparator.md section 3). Bench comp_trnoise at tt, rows trnoise_rms and
       trnoise_scurve (doc/comparator.md section 8).
   * - DR9
     - An lv follower (W 1 um, L 0.5 um) needs a 1.56 V gate at ss_cold for code 255,
       above VDD.
     - high
     - The pixel follower is sg13_hv_nmos on a 3.3 V pixel supply, in benches only.
     - Not built yet: slice:spec:t_settle, unbuilt:cell:colsink.
   * - C1
     - Each series switch moves charge when its section is appended, which the
       linearity equation (bottom-plate terms only) does not see.
     - medium
     - Each step's offset is taken from a transient of the extracted slice and added
       to that step's residue in the linearity loop. Redundancy does not cover the
       change from R6/B6 to R7/B7: it appears as DNL and is open against
       slice:spec:lin_yield (doc/capdac.md section 12).
     - Bench prim_switch on nsw_sp7, 50 ps gate edge onto 0.1 pF at 0.3 V: -1.35 fC
       at tt, -1.54 fC at ff_hot (doc/primitives.md). Bench capdac_charge on the
       extracted capdac at tt, ss_cold and ff_hot (doc/capdac.md section 12, table
       doc/capdac_charge.csv): -1.54 LSB at the VCM switches' opening and +0.86 LSB at
       Sp7's closing at tt, the same within 0.0092 LSB on the paths of codes 63 and
       192. The linearity command that reads the table is not built:
       slice:spec:lin_yield.
   * - C2
     - In power-down the pixel follower lifts COL above VDD. An off PMOS of a
       transmission gate on COL then conducts from its source.
     - high
     - The sampling switch is a bootstrapped NMOS with no PMOS on COL. The powerdown
       deck drives COL from the pixel follower at its highest level.
     - Bench prim_switch on tgate_sample, off, A at vdd + 0.3 V: 90 nA at ss_cold,
       9.7 uA at tt, 92 uA at ff_hot (doc/primitives.md). The sampler, built, draws
       8.03 nA from COL at 1.45 V at ff_hot (bench sampler_leak, row sampler_off at
       every corner, doc/sampler.md). The slice's powerdown deck is not built:
       slice:spec:i_pd.
   * - C3
     - Comparator offset from mismatch is in no bench. The convert deck runs without
       mismatch and the endpoint fit removes an offset.
     - high
     - Offset trim, as DR14. The linearity command carries each sample's residual
       offset.
     - Bench prim_pair on comp_pair, 20 samples: offset sigma 9.08 mV at tt, 8.53 mV
       at ss_cold, 11.4 mV at ff_hot (doc/primitives.md). Bench comp_offset on the
       comparator, 40 samples: sigma 5.35, 3.77 and 7.48 mV untrimmed and 0.22, 0.11
       and 0.26 mV after trim at tt, ss_cold and ff_hot, rows comp_offset and
       comp_trim_range; each sample's residual in doc/comparator_offset.csv
       (doc/comparator.md section 5). The linearity command is not built:
       slice:spec:carry_codes.
   * - C4
     - The reset at DONE drives floating top plates below VSS: after B7 of code 255
       every group goes from VREF to VSS before the top plates are tied to VCM.
     - high
     - Reset order: the VCM switches and every Sp close first, then the bottom plates
       go to VSS. The VCM switches stay closed until sampling ends.
     - Bench case_reset on the extracted array: the top plates go from 0.292 V to
       -0.635 V at tt and to -0.630 V at ff_cold with the wrong order. Bench
       capdac_reset on the extracted capdac with the order of the fix, codes 255 and
       0: lowest -0.062 V at tt, -0.039 V at ss_cold, -0.080 V at ff_cold, -0.093 V at
       the crossing ff_hot_wcs (doc/capdac.md sections 13 and 16). The FSM that
       keeps the order is not built: unbuilt:fsm:sar.
   * - C5
     - Conversion time is only run at mid-code inputs, and the decision time-out has
       no value. An input on a major-carry transition meets near-metastable
       decisions.
     - medium
     - A 50 ns time-out as a guard outside the budget (DR12). The convert deck gets an
       input on the 127/128 transition.
     - Not built yet: slice:spec:t_conv, unbuilt:fsm:sar.
   * - DR10
     - Sampling can't settle in 200 ns. With ccol 2 pF, 10 uA and an 8 kOhm switch,
       code 255 after reset is 1.32 LSB short at ss_cold and 1.84 LSB at ff_hot.
     - high
     - Sampling budget 250 ns at every corner, IBIAS at least 20 uA, sampling switch
       at most 2 kOhm over 0 to 1.0 V, DAC delay budget 15 ns.
     - Bench sampler_settle, row sampler_sampling at every corner: the sampled
       charge through the sampler and all 30 group drivers, from the pixel follower
       with 20 uA through colsink_mirror, settles to 0.5 LSB within 250 ns over the
       seven corners (doc/sampler.md section 5); finding S4 gives the layout fix that
       it needed. Bench capdac_sampling on the extracted capdac, 255 after 0 and 0
       after 255 (doc/capdac.md section 14): 196.3 ns at ss_cold and 212.9 ns at
       ff_hot. The column sink of the slice is not built: unbuilt:cell:colsink.
   * - DR11
     - VALID taken after the SR latch stays 1 between decisions, so the FSM reads the
       old decision or runs into the time-out.
     - high
     - VALID is the xor of the raw StrongARM outputs, before the latch.
     - Bench comp_timing at every corner: VALID at most 0.28 mV 4.5 ns into the reset
       after each of four decisions, row comp_valid_reset (doc/comparator.md section
       6). The FSM that reads it is not built: unbuilt:fsm:sar.
   * - DR12
     - tail_min can't fail t_conv while the time-out is inside the budget, and the
       static noise falls with the smaller tail.
     - medium
     - The time-out is a guard only, outside the budget. t_conv counts real decision
       times and the convert deck prints the count of forced decisions.
     - Not built yet: unbuilt:fault:tail_min, unbuilt:fsm:sar.
   * - DR13
     - The bootstrapped gate reaches VIN + VDD = 2.32 V, beyond the 1.6 V lv rating
       of the main switch's gate to bulk and its pull-down's drain to source.
     - high
     - Cascoded gate pull-down. Every terminal pair within 1.6 V at every instant,
       except gate to bulk while the channel is inverted, where gate to source and
       gate to drain are held instead.
     - Bench sampler_ratings with the reader phoslice.bench.ratings, row
       sampler_rating at every corner: 1.47 V at most over tt, ss_cold and ff_hot
       (doc/sampler.md section 4) and 1.491 V over the seven corners, at ff_cold,
       no device needing the inverted-channel exception.
       Finding S1 gives the attempt that needed it.
   * - DR14
     - Offset sigma 9.08 mV at tt and 11.4 mV at ff_hot puts a 3 sigma column 8.8 LSB
       off, and analog CDS keeps the comparator's offset.
     - high
     - Offset trim on the integration nodes, set by the FSM at every enable. Sigma
       after trim at most 1.3 mV.
     - Bench comp_offset, 40 samples at tt, ss_cold and ff_hot: 0.22, 0.11 and
       0.26 mV after trim, row comp_offset; bench comp_trim at every corner: step
       0.34 to 0.95 mV, row comp_trim_step (doc/comparator.md sections 4 and 5).

3. Findings on the built flow
-----------------------------

The own checks and measurements were probed one by one on a clean clone. Each probe is
now a test. The findings, with the fix and the tests that cover them, are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - FR1
     - The linearity measurement passes a sweep with codes 127 and 128 swapped
       (DNL 0), passes a missing end code, reads a DNL of +0.61 as 0.562 at 16
       points an LSB and accepts 2 points an LSB.
     - medium
     - Non-monotonic steps and missing codes, end codes included, are figures, and a
       missing code fails the bar. A sweep too coarse for its bar is refused, and a
       figure within one sweep step of its bar is undecided and fails. The model's
       report gives the count of non-monotonic samples at 8 bits, 6 steps, sigma 3 %
       (8 of 10 at 16 points an LSB, seed 1).
     - tests/test_model_linearity.py, tests/test_model_adc.py.
   * - FR2
     - netcap skips an ``.include``, a ``.subckt`` hierarchy, ``m=`` on a capacitor,
       a negative value and any unread line ("Magic: extraction aborted"), and
       prints a figure with exit 0.
     - medium
     - Every card is read or refused. Includes, hierarchy, multipliers,
       non-positive values and unknown nets are refused with exit 1. A resistor to
       node 0 is read past, one between two nets is refused.
     - tests/test_netcap.py, with a hand calculation on
       tests/cases/netcap/mim_switch.spice.
   * - FR3
     - The dummy check counts a 0.02 um MIM speck or a 1 x 1 um unit as a dummy, and
       infers the grid from the shapes, so a dummy row on the wrong side passes.
     - medium
     - The grid follows the array's parameters. A dummy must have the unit's size,
       and every active unit must have a unit on each of its four sides.
     - tests/test_layout_check.py, fault dummy_deleted.
   * - FR3a
     - Along the central channel 8 active units (C-1L, C-1R, B1, B2_0, B2_1) have no
       neighbour on the channel side.
     - medium
     - Closed by the floor plan of finding A1: flank rows on both sides of the
       channel. The check's list of misses is empty.
     - ``make check-layout``; test_floor_plan_leaves_no_active_unit_without_a_neighbour.
   * - FR4
     - The ring check passes a cell with no ring, two bare strips, a U-shaped ring, a
       ring cut by GatPoly or without pSD when no count is given, and a ring joined at
       one corner point or through a 1 nm neck even with a count. A cell not listed
       prints PASS.
     - medium
     - Every checked cell must have its expected rings. A ring must hold its band
       width all round, and a GatPoly cut or a missing pSD is named. A cell not
       listed fails.
     - tests/test_rings.py, fault ring_segment_deleted.
   * - FR5
     - Tests that skip on a missing tool, xfail marks that are not strict, and
       reference values checked too loosely to catch a factor of 2.
     - low
     - A missing tool fails. Every listed miss is a strict xfail. Table 2's values are
       held tightly.
     - tests/test_primitives.py, tests/test_rings.py, tests/test_model_energy.py,
       tests/test_model_search.py, tests/test_model_tolerance.py.

4. Findings on the built cells
------------------------------

Building the sampler and the group drivers gave the findings listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - With the switch's bulk at VSS, its gate passes VIN plus a threshold at VSB
       1.0 V to the bulk as the channel turns off at the hold edge: 1.587 V at
       ss_cold if the channel counts as inverted above 0.6 V, 1.69 V at 0.7 V. The
       lv NMOS threshold there is 0.61 V, so the rating held only by the choice of
       threshold.
     - high
     - The switch and MIN sit in an isolated p-well on BP, the boost capacitor's
       bottom plate, which follows VIN while tracking and goes to VSS after the
       gate has fallen. Gate to bulk is then the boost voltage, 1.19 V at most, and
       Ron halves (0.342 kOhm at ss_cold on the framed layout, worst 0.368 kOhm at
       ss_hot).
     - Bench sampler_ratings, row sampler_rating; tests/test_sampler.py
       (test_switch_bulk_follows_the_boost_bottom_plate).
   * - S2
     - Neighbouring bottom-plate lanes of the present array couple by about 50 fF a
       pair (B7_0 to B7_1 120.5 fF, 233 fF from B7_0 to all other bottom plates).
       A driver whose neighbours step the other way moves twice that: with every
       other group opposite, no driver of section 7 settles within 15 ns at ss_cold.
     - high
     - None in the drivers, which would have to grow several times for a 2-unit
       group carrying 108 fF of coupling. The array at the slice's width (A1) puts 30
       tracks under 17 um at the least Metal2 pitch, with no room to shield or space
       them; a free slot parts the two 2-unit groups of section 7. On it the 8-unit
       group takes 32.4 ns at ss_cold on the framed drivers (34.0 ns before). In
       capdac the tracks also run side by side on Metal5 over the driver stack.
       Open.
     - Bench grpdrv_oppose (doc/drivers.md section 4). Listed under
       slice:spec:t_conv.
   * - S3
     - At ss_cold the drivers' stacked pull-downs leave inner nodes held only by
       femtoamperes, and ngspice's time step crawls (0.6 ns of 45 ns in two
       minutes).
     - low
     - The driver testbenches set ``.option rshunt=1e12``. At tt the 64-unit rise
       reads 10.526 ns with it and 10.527 ns without.
     - Benches grpdrv_settle, grpdrv_sample, grpdrv_oppose, sampler_settle.
   * - S4
     - The first layout of the group drivers ran SEL and its inverted copies on
       Metal4 beside the VIN and BOT lanes, about 8 fF a driver to the select lines.
       With the drivers' devices the VIN line carried 626 fF beside the array's
       2086.5 fF, and sampling took 251.4 ns at ss_hot against the budget of 250 ns.
     - high
     - VIN and BOT run outermost, 2 um beyond the logic lanes (quiet lanes). The
       select-line coupling of grpdrv_64 falls to 0.3 fF on VIN and 0.2 fF on BOT,
       and sampling took 240.4 ns at ss_hot on the first array (245.1 ns on the
       array of finding A1). The framed drivers (A5) keep the quiet lanes, with 0.67
       fF on VIN and 0.63 fF on BOT for grpdrv_64.
     - Bench sampler_settle, row sampler_sampling at every corner (doc/sampler.md
       section 5); tests/test_drivers.py (the quiet-lane tests).
   * - S5
     - The framed drivers first ran the NG and SELP tracks side by side; NG rising
       pushed SELP 0.29 V past VDD, and grpdrv_ratings read 1.606 V at ff_cold.
     - high
     - NG and SELP one track height apart and their lanes a slot apart: 1.510 V at
       ff_cold.
     - Bench grpdrv_ratings, row grpdrv_rating at every corner (doc/drivers.md).
   * - S6
     - The row grpdrv_rating holds grpdrv_64 only. A copy of grpdrv_ratings on
       grpdrv_2 with a bound on the loads of B7_5 (25 fF to ground, 86.4 fF to
       neighbours stepping the other way in 2 ns) reads 1.651 V at tt and 1.701 V at
       ff_hot, BOT to bulk of the output PMOS (1.614 and 1.676 V on the first
       layout).
     - medium
     - None yet. The loads are a bound, since real neighbours step slower; a
       small-driver ratings testbench with the neighbours' real edges is to be
       written. Listed miss (doc/drivers.md).
     - A copy of bench grpdrv_ratings run outside CI by the driver work; not a
       testbench of the repository.

   * - S7
     - The fixture colsink_mirror joins its mirror gate to IBIAS through a 0.3 um
       NMOS with its gate at VDD. At ss_cold that switch barely conducts at the
       diode's voltage, so the mirror gate keeps the level that earlier inputs left:
       in capdac_sampling the follower carried 18.5 or 22.3 uA in place of 20 uA,
       and COL ended 13 to 39 mV below its target. sampler_settle uses the same
       fixture.
     - medium
     - None in the fixture. The column sink of the slice replaces it, with its
       power-down switches outside the mirror's gate path.
     - Bench capdac_sampling (doc/capdac.md section 14); unbuilt:cell:colsink.

5. Findings on the capacitor array
----------------------------------

A trace of the first capdac_array from its GDS, and the floor plan at the slice's
width, gave the findings listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - A1
     - The first array was 22.15 um wide on 6 unit columns, over the slice's 20 um;
       8 active units beside its central channel had no unit on that side; C-1L and
       C-1R sat 7.8 um apart across the channel; section 1's centroid lay 1.5
       pitches off the axis.
     - high
     - Five unit columns (3 active), 19.23 um with the lanes and the VSS tie; flank
       rows on both sides of the channel; C-1L and C-1R neighbours in one column,
       C-1R turned by 180 degrees; every group of 2 or more units point-symmetric
       about the centre, section 1 included (doc/capdac.md section 3).
     - ``make check-layout`` (no listed miss); tests/test_mim_array.py,
       tests/test_layout_check.py; drc, lvs and pex in ``signoff run``.
   * - A2
     - Every top plate reaches the channel from both halves, but five TopMetal2
       lanes fit in 20 um, so eight top plates cannot cross a row of dummies.
     - high
     - The flank units' top plates are the three top plates that cross there on
       TopMetal1 (TOP0, TOP1, TOP2), their bottom plates on VSS: loads of one unit
       on TOP0 and two on TOP1 and TOP2. A load on a top plate scales V(TOP0) - VCM
       and changes no decision in the slice's scheme.
     - tests/test_mim_array.py (test_three_top_plates_cross_each_flank_on_topmetal1);
       ``python3 -m phoslice.bench.weights ... --linearity`` with the loads
       (doc/capdac.md section 6).
   * - A3
     - Group weights off their share by up to 0.264 Cu: flank plates on a top plate
       beside the first row's bottom plates, group tracks in the gaps between plate
       columns under the top plates' TopMetal1, and one TopMetal1 join a band.
     - medium
     - Flank bottom plates on VSS, TopMetal1 between every two neighbours of one top
       plate, tracks under the plates ending above their highest unit: worst
       +0.053 Cu (B7_2).
     - ``make check-weights`` in CI (bar 0.1 Cu); second opinion by testbench
       groupcap (doc/capdac.md section 5).
   * - A4
     - The plan stacks the series and VCM switches below the array, but by A2's
       count at most five top plates can leave the array across any row of units, so
       the top plates can meet the switches only in the channel.
     - high
     - The switches sit in the channel, which grows to 11 rows. The 30 group tracks
       cross it packed at its left on Metal2 and Metal3, and every top plate drops to
       a Metal4 trunk right of them (doc/capdac.md section 4). The plan's width row
       holds: capdac is 19.50 um wide.
     - drc, lvs and pex of capdac_array and capdac in ``signoff run``;
       tests/test_capdac.py (bundle, trunks and lines).
   * - A5
     - The group drivers are 21 to 25 um wide and stay stacked below the array, so
       the slice is wider than the 20 um stretch row whatever the array does.
     - medium
     - The drivers are redrawn within x -1.75 to 17.75 um with full-height Metal4
       frame lines (doc/drivers.md section 1), 11.2 to 12.5 um high, and the sampler
       within the same frame, 43.75 um high (doc/sampler.md section 1).
     - drc, lvs and pex of grpdrv_2 to grpdrv_64, sampler and capdac in ``signoff
       run``; tests/test_drivers.py and tests/test_sampler.py (the frame).
   * - A6
     - The comparator's place is not set. With the TopMetal2 lanes full, TOP0 leaves
       the channel on lower metals: about 25 to 35 fF more on TOP0 for a comparator
       under the array's bottom row, 165 to 220 fF below the driver stack (reviewer's
       estimate).
     - medium
     - Open. The drivers now sit directly under the array and the control buffers
       above it, so the comparator goes between the array's top and the buffers, with
       TOP0 on its own Metal4 track between VSS tracks through the upper half, and that
       run counts in TOP0's load.
     - Not built yet: unbuilt:cell:slice, unbuilt:cell:comparator.
   * - A7
     - The flank loads (one unit on TOP0, two on TOP1 and TOP2) are 24 to 48 times
       the plan's 0.28 fF budget of Sp1..Sp3, whose basis (the reference, Fig. 13b)
       predicts a lin_yield loss, while the plan's charge model predicts none. The
       residue at B0 is scaled by about 0.36 in place of 0.44 (reviewer's estimate).
     - medium
     - None yet. Flank units shorted onto their own top plates were the first
       attempt and put the first row's groups 0.12 Cu off their share (A3). The
       convert deck and the linearity command on the extracted slice decide it.
     - Not built yet: slice:spec:lin_yield, slice:spec:t_conv.
   * - A8
     - On the first draw of capdac the VCM gate line ran beside TOP0's trunk in the
       channel: TOP0 coupled 3.46 fF to the VCM gate line and 1.23 fF to Sp7's line,
       so the opening of the VCM switches would have moved TOP0 by tens of LSB.
     - high
     - TOP0's trunk lies between two Metal4 lines on VSS and the gate lines keep to
       the trunks of the large top plates: 0.14 fF to the VCM gate line, 0.27 fF to
       Sp7's, 0.53 fF to every gate line together (doc/capdac.md section 9).
     - ``python3 -m phoslice.bench.netcap --join-resistors`` on signoff's extraction
       of capdac; testbench capdac_charge.
   * - A9
     - The channel's drops of the top plates pass over the group tracks, which put
       0.04 to 0.35 fF more on every group; the worst weight error went to -0.106 Cu
       (B7_0) and the weights-only DNL from 0.328 to 0.375 LSB.
     - medium
     - Metal3 shields on VSS under the drops at both edges of the channel: worst
       -0.072 Cu. The DNL of the wiring stays 0.375 LSB, 0.22 LSB below the bar
       before mismatch; the linearity command on the slice decides it.
     - ``make check-weights`` in CI (doc/capdac.md sections 5 and 6);
       slice:spec:lin_yield.
   * - A10
     - On the extracted capdac one conversion draws 4.1 pJ at tt (VREF 1.89 pJ, VDD
       2.20 pJ), 5.2 times the model's VREF energy, against 1.0 pJ on the schematic.
       The groups' wiring sums to 6.0 pF, mostly group to group (B7_0 to B7_1
       148.6 fF), and the gate lines and the drivers' inner nodes add to VDD's share.
       With the comparator's 1.7 pJ budget the slice would pass 5 pJ.
     - high
     - Open. The tracks run at the least pitch under the array, stacked in the
       channel and at 0.48 um over the driver stack; spacing them, a shorter stack
       and shorter gate lines are the candidates. The driver steps in capdac (16.5 ns
       at ss_hot) share the cause.
     - Bench capdac_energy (doc/capdac.md section 15); slice:spec:energy.

The reviewer also raised TOP0 to TOP2 units beyond the flank that would need a
TopMetal2 lane. That does not occur: those units sit in the flank's columns and join it
on TopMetal1 (tests/test_mim_array.py,
test_each_top_plate_joins_on_topmetal1_within_each_half). The eight VCM switches
already share one control line (ctlbuf_4, doc/drivers.md section 7).

6. Findings on the comparator
-----------------------------

Building the comparator and running its testbenches on the extracted netlists gave the
findings listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - K1
     - With 0.13 um trim varactors the extracted comparator trimmed +6.3 and -7.4 mV at
       tt, a sixth of the schematic's range, and less than 4 sigma of the untrimmed
       offset. The kit's post-layout model halves a short PMOS's switched charge, and
       the bank's wiring put 64 fF on each integration node.
     - high
     - Varactors of 0.26 um (0.24 fF switched) and a bank of six columns with 39 fF of
       wiring.
     - Bench comp_trim at every corner, row comp_trim_step; bench comp_offset, row
       comp_trim_range (doc/comparator.md sections 4 and 5).
   * - K2
     - Every comparator run starts from an operating point that leaves the SR latch at
       its metastable midpoint. Its late fall couples into QP and QN through the
       extracted wiring, and decisions alternated over about 2 mV below the trip point
       at ff_hot and ff_cold, one of them wrong at 0.5 LSB.
     - medium
     - Every comparator testbench sets OUTP and OUTN by an initial condition. The
       convert deck must do the same.
     - Bench comp_timing, row comp_wrong at every corner; the convert deck is not
       built: unbuilt:fsm:sar.
   * - K3
     - ngspice's trnoise gives another sequence at every run under a fixed seed, so a
       gate on the S-curve would change from run to run. ngspice 45 stops with
       "timestep too small" where a step of the source falls on another source's
       breakpoint.
     - medium
     - The noise source is trrandom, a Gaussian draw held for one clock period, which
       repeats, stepping 0.5 ns before each period.
     - tests/test_trnoise.py; bench comp_trnoise, rows trnoise_rms and
       trnoise_scurve.
   * - K4
     - With a floating 1.77 pF the trip point lies about 3 mV below that with ideal
       sources at tt (doc/comparator.md sections 6 and 8); on a smaller floating
       capacitance it lies further below. A trim taken with TOP0 held at VCM, as the
       plan has it, leaves that offset in every conversion, and it changes with the
       joined capacitance from step to step. A behavioural check run outside the
       repository gave no missing code for 5.8 fC of effective kickback with the trim
       taken on the joined, floating array, and 108 missing codes at twice that charge;
       it counted missing codes and code error only, not DNL.
     - high
     - Open. The FSM takes the trim with the array joined and the VCM switches open.
       This changes the plan's trim procedure, so it gets its reviewer before the FSM
       is built. The trim taken on the joined array removes the offset at R7 and B7
       only; the change from R6/B6 stands against slice:spec:lin_yield.
     - Bench comp_timing (doc/comparator.md section 6); not built:
       unbuilt:fsm:sar, slice:spec:carry_codes.
   * - K5
     - The comparator draws 265 to 449 fJ a decision (348 fJ at tt), against the
       plan's 120 fJ at 1.32 V: 4.9 pJ a conversion at tt with 14 decisions. Each
       integration node carries about 100 fF and swings to VDD in every decision.
     - high
     - Open. A complementary trim (the DN bank on the inverted code) needs half the
       varactors a node at half the size for the same step and range; a compact bank
       cuts the 39 fF of wiring; a smaller pair, with the noise margin it has (at most
       0.41 mV against 1 mV), cuts the drains.
     - Bench comp_timing (doc/comparator.md section 6); slice:spec:energy.
   * - K6
     - comp_input with its four-finger tail in the pair's row was 22.18 um wide in
       NWell, over the slice's 19.5 um column, and the column test compared the
       cell's nominal size, so it could not fail.
     - medium
     - The tail has a row of its own. The column tests read the bounding box of the
       GDS that Magic writes, for comp_input and the comparator.
     - tests/test_comparator.py, test_comparator_fits_the_column and
       test_comp_input_fits_the_column.
   * - K7
     - With the off PMOS at 0.2 um the power-down current was 9.97 nA at ff_hot on
       the extracted netlist, 0.3 % inside the comparator's 10 nA.
     - medium
     - The tail at 0.26 um and the SR latch, VALID and PD inverter PMOS at 0.4 um:
       8.09 nA.
     - Bench comp_timing, row comp_pd at every corner (doc/comparator.md section 7).
   * - K8
     - The S-curve fit started at a mean of 0 mV stayed there, since Nelder-Mead's
       first simplex moves a zero coordinate by 0.00025 only.
     - medium
     - The first simplex spans the levels.
     - tests/test_trnoise.py, test_fit_leaves_a_start_at_zero.
