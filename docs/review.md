# Design review findings and what covers them

The findings DR1 to DR9 of the design review (shared/design-review.md), the test or run
that covers each, and its status. A finding is open until the issue that builds its part
lands; "covered" names a test in tests/ or a row of signoff/foldscan.toml that CI runs.
The cases of the second review are in doc/design_review.rst.

| finding | what it asks | covered by | status |
|---|---|---|---|
| DR1 Yosys cannot map the synchroniser | latch synchroniser with two-phase clocks, abc only if needed, no $_ cell | CI's mapping of synth/sync2.v | open: synth/ not built (plan:synth:sync2) |
| DR2 three tau estimates measure different things | one small-signal tau in the 0.5-5 mV band, PCHIP on ln tau | rows tau_expac_LOAD_CELL and tau_expdc_LOAD_CELL (2 and 10 fF) against direct runs at the unseen Vin; unit tests of the band cap, the ln-slope fit, PCHIP; tests/integration/test_dr2.py (expAC, expDC and direct within 5 % at one Vin of foldscan_schmitt6, both loads) | built for foldscan_schmitt6 and foldscan_schmittadj; foldscan_schmittloop left out (plan:step3:schmittloop) |
| DR3 loop not broken at 1e-5 Hz | A^2 from a DC break or AC at 1 Hz, against the slope product | row loopgain_product_schmittloop (A^2 from the loop broken at the feedback net against the product of the two inverters' DC slopes); tests/integration/test_loopgain.py (a linear loop of A^2 = 700 read by the DC slope) | built (foldscan/loopgain.py, decks/loopgain.sp) |
| DR4 latch fits outside the model | region classes, censoring, two-sided windows, tight tolerances | row tr_predict; classifier unit tests | open: step 6 not built |
| DR5 vm_spread could not fail | every tested Vin not named in pending, the rising pair nearest the chord | nearest-pair unit tests (both orders, two rising pairs); rows vm_spread_schmitt6 and vm_spread_schmittadj over every tested Vin, a method's value left out only where pending names it (tests/unit/test_vm_spread.py); the sign-flip fault fails map_repel and vm_spread, the p-below-1 fault fails vm_spread (signoff faults) | built for map, Newton and inversion (foldscan_schmittloop: map and Newton) |
| DR6 inversion stops at the seed | settle rule on tau V'/(p-1), run by step count | settle-rule unit tests (just inside and past 0.5 mV, the rate rule, an end point where dI/dVout <= 0); row vm_spread with the p-below-1 fault | built (foldscan/inversion.py); the predicted rate counts that the controller senses the pin current, which leaves out C_int's share |
| DR7 Newton seed orientation | chord ends from the branch that ends at each fold, by the cell's sense | seed unit tests (inverting and non-inverting, ends in both orders) in tests/unit/test_newton.py; tests/integration/test_newton.py (Newton lands where dI/dVout > 0 on foldscan_schmitt6 and the non-inverting foldscan_schmittloop); fall-offs re-seeded once | built (hyst.Hysteresis.seed, foldscan/newton.py) |
| DR8 one deck a point blows the budget | one process per cell and analysis, num_threads=1, stage times | every deck loops in .control (decks/); .ci/run prints stage times | built for steps 1-2 |
| DR9 little headroom on the kit median | all eight dlxtp_1 tables first, the kit's driver waveform | the reference check of signoff/kitcells.toml | open: Liberty not built (plan:step7:liberty) |
