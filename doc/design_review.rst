Second review of the plan
=========================

Cases found by reading the plan and the specification, with what the project did with
each. The review table of the first round is docs/review.md. A case that held for the
plan stays here, with the run that showed it or the reason it has no run yet; the part
that will carry its fix names it in signoff/pending.

1. Series-switch charge has no budget and no place in the linearity bench
   --------------------------------------------------------------------------
   Case: Sp7 moves a gate charge of the order of the 5.7 fC that one LSB is on the
   whole array at bcs; its release at the end of a step lands on the sections it joins,
   which the linearity equation (bottom-plate terms only) does not see.
   State: not built yet. The series switches are part of capdac, which is not built;
   the rule goes with it: a charge budget for each Sp at each step, dummy half-size
   switches on Sp4..Sp7, and each step's offset from a transient of the extracted slice
   added to the behavioural loop. Pending: slice:spec:lin_yield, unbuilt:cell:capdac.
   Run: bench prim_switch on the extracted NMOS switch nsw_sp7 (1.0 x 0.13 um, two
   fingers: 1.62 kOhm at 0.3 V at ss_cold against the 7 kOhm budget, so the 8 um of the
   plan is not needed), gate edge of 50 ps onto a 0.1 pF hold at 0.3 V: -1.35 fC at tt,
   -1.54 fC at ff_hot (``signoff sim signoff/slice.toml prim_switch --corner ff_hot``;
   docs/primitives.md), about 0.27 LSB of the whole array at bcs on one side. Smaller
   than the case's 10 to 16 fC, which assumed 8 um, but not zero, and still absent from
   the linearity loop. The case holds as a missing budget item.

2. In power-down the pixel follower lifts COL above VDD
   -----------------------------------------------------
   Case: with the sink off, a follower set for COL = 1.0 V at 10 uA lifts COL towards
   1.3 V; an off PMOS of a transmission gate on COL then sees a forward source-well
   voltage, and the powerdown deck as planned drives COL from a fixed source.
   Run: bench prim_switch on the extracted transmission gate tgate_sample (16 um NMOS,
   20 um PMOS, the width that 8 kOhm at ss_cold needs), switch off, A at vdd + 0.3 V,
   B at 0 V: 90 nA into A at ss_cold, 9.7 uA at tt, 92 uA at ff_hot
   (``signoff sim signoff/slice.toml prim_switch --corner ss_cold``; docs/primitives.md).
   At ss_cold the one switch nearly takes the whole 100 nA. The case holds.
   State: still open, listed. The powerdown deck must drive COL from the pixel follower
   at its highest level, and the sampling switch must stay off with COL above VDD: a
   bootstrapped NMOS with no PMOS junction on COL, not built yet. Pending:
   slice:spec:i_pd.

3. Comparator offset from mismatch is in no bench
   -----------------------------------------------
   Case: an input pair small enough for the 2.3 fF input bar has an offset sigma of
   several mV, about 2 LSB, which carry_codes (1 LSB) sees but no bench runs, since the
   convert deck runs without mismatch and the endpoint fit of the linearity bench
   removes an offset.
   Run: bench prim_pair on the extracted PMOS pair comp_pair (0.5 x 0.13 um, two
   fingers a side; input capacitance 1.79 fF at tt, 1.80 fF at ff_hot), 20 fixed-seed
   samples: offset sigma 9.08 mV at tt, 8.53 mV at ss_cold, 11.4 mV at ff_hot, that is
   2.3 to 2.9 LSB (``signoff sim signoff/slice.toml prim_pair --corner tt --samples 20``;
   docs/primitives.md). The case holds.
   State: still open, listed. The comparator needs an offset trim or auto-zero that
   holds 1 LSB, and the convert deck's carry codes run on fixed-seed samples with
   comparator mismatch too. Pending: slice:spec:carry_codes, unbuilt:cell:comparator.

4. The reset at DONE drives floating top plates below VSS
   -------------------------------------------------------
   Case: after B7 of code 255 every group is at VREF and the joined top plates float at
   VCM; taking every group to VSS before the top plates are tied to VCM moves them by
   about -VREF.
   Run: bench case_reset (benches/case_reset.sp) on the extracted capacitor array, all
   30 groups stepped from 1.0 V to 0 V with the eight top plates joined and held at
   0.3 V only through 1 GOhm. ``signoff sim signoff/slice.toml case_reset --corner tt``:
   the top plates go from 0.292 V to -0.666 V; at ff_cold to -0.662 V. The case holds.
   State: still open, listed. The FSM and drivers must close the VCM switches before
   the bottom plates go to VSS and keep them closed until sampling ends; the convert
   deck's extreme-voltage window runs to the next sampling. Pending: unbuilt:fsm:sar.

5. Conversion time only at mid-code inputs; the time-out has no value
   -------------------------------------------------------------------
   Case: an input on a major-carry transition meets up to seven near-metastable
   decisions, each lasting to the time-out, which the plan never sets.
   State: not built yet. The FSM's decision time-out must keep sampling plus 14 phases
   that each end in a time-out within 1000 ns, and the convert deck gets an input on a
   major-carry transition for t_conv. Pending: slice:spec:t_conv, unbuilt:fsm:sar.
