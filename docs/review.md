# Review table

One row for each finding of the design review of the first plan (the project's design
review, findings DR1 to DR9), with the test or run that covers it. "open" names the part
that will carry it where that part is not built yet. The cases of the second review of
the plan are in doc/design_review.rst.

| id | finding | covered by | state |
|---|---|---|---|
| DR1 | top-plate switches can't settle at the cold 1.08 V corners | NMOS Sp switches with VCM <= 0.3 V: Ron of the switch primitives at ss_cold (docs/primitives.md); settling in the convert deck at ss_cold | open: the series switches in capdac and the convert deck are not built |
| DR2 | floating top plates of unappended sections leave the rails | per-section drivers hold unappended sections at VIN; the convert deck prints the extreme top-plate voltages | open: the drivers (capdac) and the convert deck are not built. The array gives each section its own bottom-plate groups (30 nets), which the per-section drivers need |
| DR3 | sampling time unbudgeted, IBIAS too low | IBIAS >= 10 uA in the column sink; convert deck runs 0 after 255 and 255 after 0 | open: colsink and the convert deck are not built |
| DR4 | tail_min can fail neither named row | self-timed phases in the FSM; fault tail_min against spec:t_conv | open: FSM, comparator and the fault are not built |
| DR5 | irregular_dropped changes no converted code | Icarus test of rtl/sar_fsm.v against the model, numerator at every step, every code, every path with one wrong decision a step | open: the FSM is not built; the model's every-path test is phoslice.model's (tests/test_model*.py) |
| DR6 | i_pd can't pass as planned | powerdown deck, total current into the slice from every pin but VSS | open: the powerdown deck and the slice are not built |
| DR7 | linearity command over its time budget | 8 AC runs a sample by reciprocity | open: the linearity command is not built |
| DR8 | noise deck and trnoise need nets that are not ports | comp_input as its own cell; comparator reference on its own port VCMP | open: comparator and noise deck are not built |
| DR9 | pixel follower can't reach the top codes | sg13_hv_nmos follower on a 3.3 V supply in the benches | open: the benches with the pixel follower are not built |
