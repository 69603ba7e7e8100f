# Design review findings and what covers them

The findings DR1 to DR9 of the design review (shared/design-review.md), the test or run
that covers each, and its status. A finding is open until the issue that builds its part
lands; "covered" names a test in tests/ or a row of signoff/foldscan.toml that CI runs.
The cases of the second review are in doc/design_review.rst.

| finding | what it asks | covered by | status |
|---|---|---|---|
| DR1 Yosys cannot map the synchroniser | latch synchroniser with two-phase clocks, abc only if needed, no $_ cell | CI's mapping of synth/sync2.v | open: synth/ not built (plan:synth:sync2) |
| DR2 three tau estimates measure different things | one small-signal tau in the 0.5-5 mV band, PCHIP on ln tau | rows tau_expac_LOAD_CELL and tau_expdc_LOAD_CELL (2 and 10 fF) against direct runs at the unseen Vin; unit tests of the band cap, the ln-slope fit, PCHIP; tests/integration/test_dr2.py (expAC, expDC and direct within 5 % at one Vin of foldscan_schmitt6, both loads) | built for foldscan_schmitt6 and foldscan_schmittadj; foldscan_schmittloop left out (plan:step3:schmittloop) |
| DR3 loop not broken at 1e-5 Hz | A^2 from a DC break or AC at 1 Hz, against the slope product | row loopgain_product; a linear-loop unit test | open: step 4 not built |
| DR4 latch fits outside the model | region classes, censoring, two-sided windows, tight tolerances | row tr_predict; classifier unit tests | open: step 6 not built |
| DR5 vm_spread could not fail | every tested Vin not named in pending, the rising pair nearest the chord | nearest-pair unit tests (both orders, two rising pairs) in tests/unit; the sign-flip fault fails map_repel (signoff faults) | part: map side built (map.py, measure.py); vm_spread open (plan:spec:vm_spread) |
| DR6 inversion stops at the seed | settle rule on tau V'/(p-1), run by step count | row vm_spread with the p-below-1 fault | open: step 4 not built |
| DR7 Newton seed orientation | chord ends from the branch that ends at each fold, by the cell's sense | chord unit tests (inverting and non-inverting) in tests/unit; used by the map's pair choice | part: chord built (hyst.py); Newton open (plan:step5:newton) |
| DR8 one deck a point blows the budget | one process per cell and analysis, num_threads=1, stage times | every deck loops in .control (decks/); .ci/run prints stage times | built for steps 1-2 |
| DR9 little headroom on the kit median | all eight dlxtp_1 tables first, the kit's driver waveform | the reference check of signoff/kitcells.toml | open: Liberty not built (plan:step7:liberty) |
