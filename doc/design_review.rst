Design review
=============

The table below holds every fault found in the plan and while building foldscan, with
the case that fails, the fix or the reason there is none, and the test or sign-off row
that covers it. Severity has three grades. High is a wrong figure that passes its gate
or a gate that cannot fail, medium is a run that fails or a figure off by more than its
bound, and low is cost or clarity.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 28 25 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - DR1
     - Yosys cannot map the synchroniser. With one latch, one inverter class, one buffer
       class and no flop, a two-flop design stops in dfflibmap, and a master-slave
       version makes abc abort ("Library with only 2 cell classes").
     - medium
     - The synchroniser is written as latches with two-phase clock ports (CLK, CLK_N),
       abc is not run, because no combinational cell remains after dfflibmap, and
       ``stat`` must show exactly four foldscan_dlatch and no other cell, so no $_ cell
       and no Schmitt trigger as a clock inverter.
     - ``make synth`` in CI's libcheck stage on the written library, and
       ``tests/integration/test_synth.py`` on the committed sample.
     - fixed
   * - DR2
     - The three tau estimates measured different things. Direct (10 to 100 mV, one
       direction), expAC and expDC differed by up to 41 % (277, 298 and 392 ps), and near
       a fold the direct run never reached 100 mV.
     - medium
     - Every estimate is the small-signal tau from the slope of ``ln|V'out|`` in a 0.5 to
       5 mV band capped at 5 % of the distance to the other root, up and down averaged,
       with PCHIP on ln tau. Runs are sized by the model's tau and stop at the band's
       top, so no run length rests on a guess.
     - Rows ``tau_expac_*`` and ``tau_expdc_*`` of the three Schmitt triggers and
       ``dlatchhold`` at 2 and 10 fF (worst 1.52 %).
       ``tests/integration/test_dr2.py::test_three_estimates_within_five_percent``, and
       the band cap and PCHIP in ``tests/unit/test_measure.py`` and
       ``tests/unit/test_expfit.py``.
     - fixed
   * - DR3
     - The loop is not broken at 1e-5 Hz. A linear loop of A^2 = 700 read 372 at
       58 degrees there, and a wrong A^2 gives a wrong p.
     - high
     - A^2 is the DC slope with the loop broken at the feedback net by a source held at
       the metastable bias, compared with the product of the two inverters' DC slopes.
     - Rows ``loopgain_product_schmittloop`` (1.40 %) and
       ``loopgain_product_dlatchhold``. ``tests/integration/test_loopgain.py``
       (``test_ac_at_1e_5_hz_does_not_break_the_loop``,
       ``test_the_dc_slope_reads_the_loop_gain``).
     - fixed
   * - DR4
     - Latch fits and check skews fall outside the model (tr = 0, the dynamic latch's
       region 2, the transparent region). Unresolved runs were labelled infinite,
       one-sided windows halve T0, and tr near the window centre follows the step
       control (dlxtp_1: 62 to 118 ps a decade).
     - high
     - Regions are classified first, and only the metastable region on both sides is
       fitted, with T0 = T0_left + T0_right. Unresolved runs are censored, the skew is a
       base time plus a 17-digit offset, and reltol 1e-5, vntol 1e-9, abstol 1e-14 and a
       2 ps maximum step apply. With these the tr gain a decade of ``foldscan_dlatch``
       stays within 2 % of its median from 3e-14 down to about 3e-21 s, and the fits
       stop at 100 times the floor.
     - Rows ``tr_predict_dlatch`` (0.17 of the allowance), ``tr_meas_dlatch``,
       ``tr_predict_dlxtp_1`` (0.95) and ``tr_meas_dlxtp_1``. ``tests/unit/test_skew.py``
       (regions each way, censoring, the floor), ``tests/integration/test_skew.py``.
     - fixed for the static latch and dlxtp_1
   * - DR5
     - vm_spread could not fail. It ran over the published points only, and a point
       that disagreed was unpublished.
     - high
     - vm_spread runs over every tested Vin, a missing value counts as unbounded, and
       the map takes the rising pair nearest the seed chord. No point of it may be
       excused on the pending list.
     - Rows ``vm_spread_*`` (worst 0.10 mV, ``foldscan_schmittloop``) and the faults
       ``flip_iout_sign_repel``, ``flip_iout_sign_spread`` and ``p_below_1``.
       ``tests/unit/test_vm_spread.py`` and
       ``tests/unit/test_measure.py::test_nearest_pair_takes_the_nearer``. The threshold
       swap waits for step 6 (``plan:fault:swap_thresholds``).
     - fixed for map, Newton and inversion
   * - DR6
     - The inversion's stop rule stopped at the seed. The old rule, ``|V'out|`` under
       1 V/us, was met anywhere within 0.4 V of V_M, and a run seeded 30 mV off was
       still 12 mV off after 1 us.
     - high
     - A run settles when ``|V'out|`` over the predicted rate is under 0.5 mV and
       ``ln|V'out|`` falls at that rate, the slowest root of (1 - p) N(s) - s C_L D(s)
       (for one node (p - 1) g / (C_L - (p - 1) C_int)). Runs last
       (ln(seed error / 0.5 mV) + 3) tau_inv, because with + 1 the runs nearest the folds
       of ``foldscan_schmittloop`` ended 0.51 to 0.73 mV short (seed errors 21 to 44 mV).
     - ``tests/unit/test_inversion.py``, and rows ``vm_spread_*`` with the ``p_below_1``
       fault.
     - fixed
   * - DR7
     - The Newton seed assumed one orientation. For the non-inverting cell the wrong
       chord lay 1.38 V from V_M, and re-seeding from it repeated the fall.
     - medium
     - Each chord end is taken from the branch that ends at that fold, offset 30 mV
       toward the far branch, with the orientation from the cell's sense.
     - ``tests/unit/test_newton.py``. ``tests/integration/test_newton.py``
       (``test_the_first_seed_is_the_chord_of_the_cells_sense``,
       ``test_the_reseed_is_the_chord_and_lands_on_the_map``).
     - fixed
   * - DR8
     - One deck a point exceeds the CI budget. The Liberty alone needs about 3,900
       decks at 2.5 s of model loading each, and ngspice runs two OpenMP threads
       unless told otherwise.
     - low
     - One ngspice process per cell and analysis loops in ``.control``, with
       ``num_threads=1`` in every run folder. The model adds one process per cell for
       the AC sweep, one for ``.pz`` and, on multi-node cells, one for the known
       capacitor. The Liberty is one process for each arc's four tables, one for each
       setup, hold and pulse width table, one for a cell's capacitance, one for its
       leakage and one for each internal power table (L7).
     - The wall time of each stage, printed by ``.ci/run``; the time of each Liberty
       job, in ``liberty.json`` and the report.
     - fixed
   * - DR9
     - Little headroom on the kit median. On the plain dlxtp_1 netlist with a straight
       ramp, D to Q cell_rise had a median error of 20.2 % against the tt table.
     - medium
     - All eight dlxtp_1 tables are measured against the kit's and each median printed
       by ``foldscan liberty``: D to Q cell_rise 23.2 %, cell_fall 18.7 %,
       rise_transition 12.4 %, fall_transition 15.0 %; GATE to Q 25.4 %, 34.3 %,
       12.4 % and 15.1 %. The worst entries are all negative (ours faster), -29 to
       -49 %. The kit's driver waveform is a straight ramp of full swing over
       slew / 0.6, which is signoff's default, so ``[models] waveform`` is not set. No
       bound moves.
     - signoff's reference check on ``signoff/kitcells.toml``: 19.17 % at the median of
       392 entries (at most 25 %). Two tables alone are above 25 %, so the margin rests
       on the transition tables.
     - fixed
   * - R2-1
     - Static latch tau and MTBF ignore the load. Q is a node of the storage loop, and
       its tau runs from 30.9 to 75.9 ps and T0 from 51 ps to 1.13 ns between 0.5 and
       23.4 fF.
     - high
     - The skew study runs at the kit's load index points up to 23.4 fF and writes every
       tau and T0 with its load. ``foldscan mtbf`` takes ``--load`` and refuses a load
       outside the range.
     - Rows ``load_predict_dlatch`` and ``model_tau_dlatch``.
       ``tests/unit/test_mtbf.py`` (a load 1e-21 F outside the range fails).
     - fixed
   * - R2-2
     - One output capacitance cannot model the two-node loop cells. For a known 2 fF the
       single-node C_int came back 808 % off on ``foldscan_schmittloop`` (48 % between
       loads) and 463 % off on the hold loop (54 %).
     - medium
     - The small-signal model at V_M replaces it (``foldscan/admittance.py``,
       ``decks/admittance.sp``). With the output held at V_M^newton, ``.ac`` from 1 Hz to
       1 THz gives i(Vout) and the loop nodes, a rational fit covers 1/100 to 100 times
       1/tau, and tau(C_L) is the positive root of N(s) - s C_L D(s). On the cells with
       ``loop_nodes`` in ``cells.toml`` expDC is the model's tau, and ``model_known``
       replaces the ``cint`` rows.
     - Rows ``model_known_schmittloop`` (0.001 %, 2.000 fF recovered at Vin 0.75 V and
       10 fF), ``model_known_dlatchhold`` (0.28 %), ``model_pz_*`` (0.002 % at most),
       ``model_slope_*`` (worst 0.11 %), and ``tau_expac_*`` and ``tau_expdc_*`` of
       ``foldscan_schmittloop`` (1.08 to 1.28 %) and ``dlatchhold``.
       ``tests/unit/test_admittance.py``. ``tests/integration/test_newton.py``
       (``test_hold_loop_reaches_expac_direct_and_the_inversion``,
       ``test_hold_model_against_pz``).
     - fixed
   * - R2-3
     - One listed miss removed every method at that Vin from vm_spread.
     - high
     - The rows that excused one method at one Vin were removed, because an accuracy
       gate may never stand on the pending list. Every tested and unseen Vin counts in
       the tau and V_M gates (``foldscan/compare.py``). ``foldscan/pending.py`` refuses
       ``points:`` rows of these gates, and CI fails when one stands there.
     - ``tests/unit/test_vm_spread.py``, ``tests/unit/test_compare.py``,
       ``tests/unit/test_pending.py`` (``test_accuracy_gates_are_found``,
       ``test_the_committed_list_reads_and_holds_no_gate``).
     - fixed
   * - R2-4
     - No sign-off row holds tau or T0 of the two kit cells.
     - high
     - ``signoff/kitcells.toml`` gets skew benches with the ``tr_predict`` and
       ``tr_meas`` rows and limits of foldscan's own latches.
     - Rows ``tr_predict_dlxtp_1``, ``tr_meas_dlxtp_1``, ``load_moves_dlxtp_1``,
       ``tr_predict_dfrtp_1``, ``tr_meas_dfrtp_1`` and ``slave_tau_dfrtp_1``.
     - fixed
   * - R2-5
     - The latch MTBF equations give a flop only half its resolving time. With
       T0 = 3.9576 ns, tau = 0.18392 ns, 200 MHz and data at one sixteenth of it, MTBF is
       5.3 ms at 2.0 ns of resolving time and 4.3e3 s at 4.5 ns.
     - high
     - For a flop the resolving time is the period less setup, with the master's tau
       while the clock is high and the slave's while it is low. One flop case is checked
       by hand.
     - ``tests/unit/test_mtbf.py`` (``test_flop_by_hand``,
       ``test_flop_and_latch_formulas_are_decades_apart``,
       ``test_flop_with_unequal_taus_by_hand`` in both orders,
       ``test_from_study_refuses_the_latch_formula_for_a_flop``).
     - fixed
   * - DR10
     - The dynamic latch has no window centre. Region 2 is about 4 ps wide (4 kOhm gate,
       3 fF node), wider than the 1 ps list around Tc, so a bisection on the final level
       ends inside it and no point can be fitted.
     - medium
     - TC1 and TC2 come from the switch-node bisection. The sweep runs T - TC2
       geometrically on the region-3 side only, where equation 6 is fitted and every
       check skew lies.
     - Rows ``tr_predict_dlatchdyn``, ``tr_meas_dlatchdyn`` and ``tc_agree_dlatchdyn``.
       ``tests/unit/test_dynamic.py`` (each boundary from both sides, a bisection without
       a crossing fails).
     - fixed
   * - DR11
     - tau is not linear in the static latch's load. A least-squares line through the
       hold loop's model tau at 0, 4 and 10 fF misses them by up to 4.9 %, and at
       200 MHz 3 % in tau is a factor of 10 in MTBF.
     - high
     - Each side's tau and T0 are recorded at each characterised load, and ln tau and
       ln T0 are interpolated (PCHIP) against ln load, the kit's load index being
       geometric. At 15 fF, a load no fit sees, the curves put tau within 0.1 % of its
       sweep, while each side's T0 is off by up to 23 %, because tau and T0 trade
       against each other in a fit; so the curves are judged by the tr they predict at
       that sweep's check skews. The hold loop's model gives tau at any load.
     - Rows ``load_predict_dlatch`` (0.54 of the allowance) and ``model_tau_dlatch``
       (1.05 %, at 0.5 fF). ``tests/unit/test_latch_fits.py``.
     - fixed
   * - DR12
     - Dropping samples fails on a symmetric loop. At A^2 = 137.5 the stable mode's time
       constant is 0.84 of the unstable one, so it needs 5.8 tau to decay to 1e-3 while
       the run reaches the band's top after 2.1 tau.
     - high
     - Every expAC, direct and known run on a multi-node cell starts on the unstable
       eigenvector, each loop node set by ``.ic`` from the model's transfer at s = 1/tau.
       The ``ln|V'out|`` slopes of the band's lower and upper halves, taken as up/down
       means, must agree within 1 % (``study.toml [tau] halves``). Near a fold the
       curvature of I_out moves one direction's halves apart (``foldscan_schmittloop``,
       Vin 0.348 V, 10 fF: 407 and 419 ps up, 371 and 359 ps down, 389 and 389 ps as
       means), whereas a second mode moves both directions alike.
     - ``tests/integration/test_eigenvector.py`` on ``tests/cases/linear_pair.spice``
       (hand tau 16.40 ps). On the eigenvector tau is within 0.5 % of it, and off it the
       halves check fails. ``tests/unit/test_measure.py`` and
       ``tests/unit/test_expfit.py`` (halves just inside and past 1 %).
     - fixed
   * - DR13
     - ``stop when`` conditions pile up in one process, so that on
       ``foldscan_schmittloop`` the second down run would halt at its first point.
     - medium
     - Every release run does ``delete all`` before its ``stop when``
       (``decks/release.sp``). On ngspice 45 the pile-up does not occur, because
       ``reset`` already drops every stop condition (without ``delete all`` the second
       Vin's run still spanned the band, 791 points, 16.40 ps).
     - ``tests/integration/test_eigenvector.py``
       (``test_every_run_clears_the_stop_conditions_before_its_own``, and the strict
       xfail ``test_without_delete_all_the_second_run_halts_at_once``, which records
       that the halt does not happen on this ngspice).
     - fixed (harmless on ngspice 45)
   * - DR14
     - The flop formula needs a slave tau that no step measured. At 200 MHz with
       t_S = 0.5 ns and tau 40 ps, a slave tau 10 % off moves MTBF by about 150 times.
     - high
     - CLK stays high through every run of the master's sweep. The slave's tau comes
       from the model of the slave loop in hold and from a sweep whose high phase ends
       while the master is unresolved, and the flop records both.
     - Row ``slave_tau_dfrtp_1`` (model against the slave sweeps at the same Q load).
       ``tests/unit/test_flop.py`` (a slave loop node missing from ``cells.toml`` or from
       the netlist fails).
     - fixed
   * - DR15
     - The fitted tau of a buffered cell is not its loop's tau. On dlxtp_1 at 23.4 fF the
       side fits give 37.64 and 48.6 ps where ``.pz`` of the hold loop gives 40.78 ps, and
       a pole at -3.5e8 1/s beside the saddle shows that the output stage has not settled
       over the swept skews. Extrapolated from the deepest run (about 1.4 ns) to 5 ns,
       8 % in tau is a factor of about 1,500 in MTBF.
     - high
     - Every latching cell has its hold loop's small-signal model at each load: the kit
       cells' loops (``hold_nodes`` in ``cells/cells.toml``) are made cells of their own
       with the storage node forced and the load on Q. The Liberty's
       ``metastability_tau_K`` is the model's tau, and past the deepest run the window is
       carried toward it (DR18).
     - Rows ``model_pz_dlxtp_1`` and ``model_pz_dfrtp_1`` (``.pz`` simulated again under
       signoff), ``model_pz_dlatchhold``; the report's local-slope plots;
       ``tests/unit/test_latch_bench.py`` (model_pz), ``tests/unit/test_flop.py``
       (``loop_setup``).
     - fixed
   * - DR16
     - CI is over its working limit before the corners. The 2-core runs took 43.7 and
       51.3 of 60 minutes, because every bench ran its cell's whole study again under a
       model header that takes about 14 s a process to load, and the Liberty stage took
       727 s.
     - medium
     - The benches read the study files that ``make study`` wrote and simulate only what
       their rows compare against. A fault in the study's code remakes the study of
       ``foldscan_schmitt6`` first. The Liberty stage is cut (see the README's budget).
     - The stage times printed by ``.ci/run``, held by the README's budget.
       ``tests/unit/test_bench.py`` (a missing, garbled or stale study file fails),
       ``tests/integration/test_bench.py`` (bench figures against the study's within 1 %).
     - fixed
   * - DR17
     - Absolute arrival times let a factor of two pass. At 200 MHz the first latch's Q
       reaches the next D at 2.582 ns, so 10 % of it is 258 ps against an 82 ps arc, and
       a doubled GATE to Q reads 3.2 %.
     - high
     - ``make paths`` (``foldscan/paths.py``) compares path delays, the endpoint's arrival
       less the launching clock pin's 50 % crossing, in OpenSTA and in one ngspice run with
       the SDC's clocks, loads and D timing. A doubled GATE to Q moves every path's error
       over 60 %. Each synchroniser, on foldscan_dlatch and on dlxtp_1, is a signoff row
       whose doubled GATE to Q is a [[fault]].
     - ``tests/unit/test_paths.py``, ``tests/integration/test_paths.py``
       (``tests/faults/double_gate_q.py`` on a copy of the sample); rows sta_paths_sync2 and
       sta_paths_sync2kit.
     - fixed
   * - DR18
     - The anchored extrapolation ignores the slow pole behind it. At 23.4 fF one side's
       slope stays at 37.8 ps to the deepest run, and a straight extrapolation with the
       model's tau is 5.5 to 49 times pessimistic there and 6.6 to 77 times optimistic on
       the other side. An anchor at 100 times the floor lies near 1e-20 s at every load,
       so interpolating at anchors is about 3 tau off between loads.
     - high
     - Each side's deepest slope is carried toward the model's tau at the rate of the
       slowest stable pole (``foldscan/latch/window.py``), and ``foldscan mtbf`` and the
       Liberty use it past the deepest run. Row window_deep (``foldscan/latch/deep.py``)
       restarts every side with a window at the least characterised load past the floor
       (``foldscan/latch/restart.py``: every node moved along the step between neighbouring
       runs, up to six stages, until the runs pass 2.5 ns) and judges the anchored window
       there within 5 %. dlxtp_1 passes at 0.5 fF (3.56 % at worst, three stages). Each
       restart kicks the state by a nearly fixed few 1e-8 V along the unstable mode, so every
       stage starts 6 tau before its escape from the run at r = 1e-5 (B9). dfrtp_1's master
       misses at 3.42 fF by 5.58 % (D rise) and 13.73 % (D fall), and it has no Liberty yet.
       On foldscan_dlatch at 0.5 fF (``python -m foldscan.latch.deep``, five stages) the
       anchored window lies 4.75 % over, 6.15 % under, 117.8 % and 154.5 % over the restarted
       runs (D rise left, D fall right, D rise right, D fall left), but the restart is no second
       simulation on that cell (B7). Its window past the deepest run is left out of the
       Liberty. On dlxtp_1 at 23.4 fF, which the row does not judge, the restarts' later
       stages missed their own ratio check by 8 to 149 % with the settings before B9. Between loads, ``foldscan mtbf`` takes ln
       Delta T + t / tau against ln load at the settling time asked, with tau the hold loop
       model's at each load, and row window_unseen holds that to foldscan_dlatch's 15 fF
       sweep within 5 % (1.68 % with D buffered and a 12 fF sweep added); interpolating ln
       Delta T alone lay 2.1 to 7.0 % under at 0.6 to 1.2 ns on the unbuffered latch.
     - ``tests/unit/test_window.py`` (a two-mode system from above and from below, one
       anchored window by hand), ``tests/unit/test_restart.py``, ``tests/unit/test_deep.py``,
       ``tests/integration/test_restart.py`` (a restarted run against the sweep's own at
       1e-19 s), ``tests/unit/test_mtbf.py`` (the last interval off the grid by hand);
       rows window_deep_dlxtp_1 of ``signoff/kitcells.toml`` and window_unseen_dlatch of
       ``signoff/foldscan.toml``; ``window:foldscan_dlatch:tt``,
       ``plan:latch:window_unseen_deep`` and ``plan:latch:unseen_dlxtp_1`` on
       ``signoff/pending``.
     - fixed on dlxtp_1 at 0.5 fF; open on foldscan_dlatch
   * - DR19
     - A side hidden by a buffered output still fails at long settling times. On dlxtp_1
       at 23.4 fF, D falling, Q relaxes toward 1.437 V with the 2.86 ns pole and crosses
       0.9 VDD only after about 1.96 ns of hang, so the sweeps never show that side and
       the published D-fall window is about half the real one.
     - medium
     - A side's presence and hang are decided on the loop node. Not built in the study.
       The restarted runs decide each run's side on the loop node: on that side of
       dlxtp_1 the output first crosses 0.9 VDD at a tr of 1571 ps, and its window at
       2.5 ns (6.0e-37 s) is 4 % of the D-fall window that the Liberty counts.
     - ``plan:latch:hidden_side`` on ``signoff/pending``.
     - open
   * - M1
     - The ``.pz`` pole search gives up. ngspice printed "Pole-zero iteration limit
       reached; giving up" on most cells, and at once when a second ``.pz`` or an op
       ran before it in the same process.
     - medium
     - ``decks/pz.sp`` runs one ``.pz`` a process with op after it. That warning is the
       one log line allowed in the deck and is kept in the result (``search``), and the
       row still needs exactly one positive real pole, which agreed with the model
       within 0.002 % wherever the search gave up.
     - Rows ``model_pz_*``.
     - fixed
   * - M2
     - Low-order fits show spurious positive roots. At a residual bound of 1e-2, Vin
       0.729 V of ``foldscan_schmitt6`` and ``foldscan_schmittadj`` fitted at order 2
       with a second positive root in the band, and the lowest order's tau differed from
       order 5's by up to 0.3 %.
     - medium
     - ``study.toml [model] residual`` is 1e-3, so every cell fits at order 3 to 6 and
       the chosen order's tau lies within 0.06 % of the order-6 fit's. Roots outside the
       band are listed as ``beyond_band`` and not judged, and more than one positive
       root in the band, a complex one or none is an error naming the cell and Vin.
     - ``tests/unit/test_admittance.py`` (``test_residual_bound_decides_the_order``,
       ``test_growth_needs_one_positive_root``,
       ``test_positive_root_beyond_band_ignored``).
     - fixed
   * - M3
     - The inverted ``foldscan_schmittloop`` rings at 10 fF. Its A^2 of 52 gives
       p - 1 = 0.0048, and the loop makes the output's capacitance near DC 0.3 to 2.9 pF,
       so (p - 1) times it nears the load. The slowest inverted root is then a complex
       pair at 18 of 27 tested Vin (-1.5e9 +/- 2.7e9j 1/s at 0.65 V), and a run sized by
       the nearest real root stopped after 0.5 ps.
     - medium
     - The inversion runs at 100 fF (``study.toml inversion_load``), where no tested Vin
       rings, and a ringing slowest mode is an error naming the Vin. Too large a p
       oscillates (Efficient Metastability Characterization for Schmitt-Triggers,
       sections III-E and IV-C).
     - Row ``vm_spread_schmittloop`` (0.10 mV).
       ``tests/unit/test_admittance.py::test_inversion_rate_ringing_fails``.
     - fixed
   * - M4
     - The single-node figures ``cint_known`` and ``cint_loads`` mean nothing on a
       multi-node cell, where they read 808 % and 48 % (``foldscan_schmittloop``).
     - low
     - The bench prints them for single-node cells only, and the report keeps the
       multi-node cells' C_int as a finding.
     - The ``cint`` rows of ``signoff/foldscan.toml``, for ``foldscan_schmitt6`` and
       ``foldscan_schmittadj`` only.
       ``tests/integration/test_newton.py::test_a_failed_cint_is_a_finding_only``.
     - fixed
   * - M5
     - The control language hands numbers on with six digits (``$&x``), so a bisection
       whose skew passes through ``alterparam`` stops at about 1e-16 s, far above the
       floor. Vectors made by ``let`` also belong to the plot of the last run, so a later
       run no longer finds them.
     - high
     - The skew travels as three parts of six digits each (``decks/skew_split.inc``),
       and the numbers that outlive a run live in the const plot.
     - ``tests/integration/test_skew.py`` (Tc inside the window, fits down to 1e-19 s).
     - fixed
   * - M6
     - A buffered output hides the kept side. On dlxtp_1 at 23.4 fF with D falling, Q
       stays above 1.657 V (90 % is 1.62 V) while the latch hangs, so no run of that side
       leaves the old level; with D rising only hangs of Delta T at or below 1e-17 s
       show. A fit over all skews then predicted tr where Q never moved.
     - high
     - A side with no run leaving its level has no window (T0 0). A side that shows only
       part of its hang records its shortest tr (``visible_from``); a check skew with no
       change passes where the fit predicts a shorter tr, within the allowance, and MTBF
       takes the width there for shorter tr.
     - Row ``tr_predict_dlxtp_1`` (worst 0.95 of the allowance, at 0.5 fF with D falling:
       the kept side's check skew at 5.6e-15 s read 315 ps against 330 ps predicted,
       next to the edge where the side starts to show). ``tests/unit/test_skew.py``,
       ``tests/unit/test_mtbf.py``.
     - fixed, with that small margin
   * - M7
     - The floor rule picked the knee. dlxtp_1's taken side gains 76 ps a decade at
       1 ps, rising to 103 ps a decade far below, so the first decade under 80 % of the
       median was the top one.
     - medium
     - The search for the floor starts at the first decade that gains the median.
     - ``tests/unit/test_skew.py`` (a knee is no floor, a floor below a knee is found).
     - fixed
   * - M8
     - dlxtp_1's tau moves with its load on the taken side, from 41.1 to 37.6 ps (D
       rising) and from 44.3 to 40.8 ps (D falling) between 0.5 and 23.4 fF, although Q
       is buffered. The mean over sides and directions moves 2.2 ps, within the 11 ps
       that the two sides' fits lie apart.
     - low
     - None yet. Row ``load_moves_dlxtp_1`` passes on the fits' spread (0.21), and the
       report shows each side's tau at both loads, so the move stays visible.
     - Row ``load_moves_dlxtp_1``.
     - open, recorded
   * - M9
     - The switch node at the closing edge does not mark where tr grows without bound. On
       ``foldscan_dlatchdyn`` V_TIL and V_TIH (the output inverter's unity-gain points) are
       0.748 and 1.000 V, and a run whose x sat at V_TIH when the clock closed still
       resolved, with tr near 480 ps. Region boundaries taken from x at the edge then
       put resolving runs in region 2.
     - high
     - TC1 and TC2 are the skews where the output's final level passes its 10 % and 90 %
       thresholds, found by bisection in the deck, and each run's region follows what
       the output did (kept, between the thresholds, taken late, taken in time). The
       second measurement reads x at the end of each map run and takes the skews where it
       passes the x levels at which the DC transfer gives those thresholds (0.810 and
       0.951 V). The two agree within 0.041 of the allowance (1 % or 2 ps).
     - Row ``tc_agree_dlatchdyn``. ``tests/unit/test_dynamic.py`` (each region from both
       sides of its boundary, a bisection without a crossing fails).
     - fixed
   * - M10
     - Equation 5 holds only over part of region 3. With T - TC2 from 1e-12 to 1e-14 s
       the dynamic latch gains the same tr a decade within 5 %. From 1e-15 s down the
       output's last approach to its threshold slows, and at reltol 1e-5 the charge held
       on x jitters by 0.1 mV, which moves tr by 70 ps near TC2.
     - medium
     - The list runs over those two decades (``study.toml [latches.foldscan_dlatchdyn]``)
       at reltol 1e-6, and every check skew lies inside it. A check skew below the list
       or outside region 3 counts as a miss.
     - Row ``tr_predict_dlatchdyn`` (0.59 of the allowance).
     - fixed, over two decades only
   * - M11
     - The flop's Q has no defined old level at the first clock edge. The slave of
       dfrtp_1 opens only while CLK is high, so before the first rising edge Q holds
       whatever the operating point left there, not D's old level, and a run's outcome
       (Q kept or taken) cannot be read.
     - medium
     - Each run first gives CLK a pulse (0.2 to 0.5 ns) while D holds its old level, which
       loads it into both stages before the closing edge, and the ``.meas`` and the
       analysis time the second rising edge.
     - Rows ``tr_predict_dfrtp_1`` (0.10) and ``tr_meas_dfrtp_1``.
     - fixed
   * - M12
     - The slave loop's tau depends on the flop's load. Q hangs on the slave loop, and
       the model's tau is 60.4 ps with Q unloaded and 51.9 ps with 3.42 fF on it. The
       unloaded figure is 14 % off the slave sweeps' 52.9 ps.
     - high
     - The slave loop's model carries the same load on Q as the sweeps
       (``slave_setup``), and MTBF takes the slave tau at the flop's load only.
     - Row ``slave_tau_dfrtp_1`` (1.99 %, limit 5 %). ``tests/unit/test_flop.py``
       (``test_slave_tau_against_the_model_at_the_same_load``).
     - fixed
   * - M13
     - The Sanathanan-Koerner fit with Levenberg-Marquardt stalls above its bound on the
       slave loop of dfrtp_1: the worst relative residual at order 6 was 1.14e-3 against
       1e-3.
     - medium
     - Where the refined fit is still above the bound, Lawson's reweighting of the
       residual follows it, which brought the slave loop to 5.4e-4 (8.6e-4 at 3.42 fF).
       The bound is unchanged.
     - ``tests/unit/test_admittance.py::test_lawson_rounds_bring_the_worst_residual_under_the_bound``.
     - fixed
   * - L1
     - ngspice's default accuracy moves the delay tables. At reltol 1e-6 a 49-point
       table of ``foldscan_schmitt6`` moved by up to 0.25 of signoff's allowance (5 % or
       2 ps) from a run at 0.1 ps maximum step, enough to fail a between-points item
       that lies near its bound.
     - medium
     - reltol 1e-7 and a maximum step of the input slew, never under 2 ps
       (``study.toml [liberty]``), which left every entry within 0.05 of the allowance
       of that run.
     - signoff's arcs check on both configurations (97 and 30 items).
     - fixed
   * - L2
     - The kit's 7x7 index is too coarse for signoff's between-points check. A
       straight line between grid points missed the run at the midpoint by up to 0.93
       of the allowance on the plain inv_1 grid of a Schmitt trigger.
     - high
     - Each interval whose midpoint run misses the bilinear value by more than half of
       the allowance gains that midpoint, over up to three passes; points are added,
       never removed; a midpoint still off by more than the allowance after the last pass
       fails its arc, and the cell is left out. The worst midpoint is now 0.47 of the
       allowance (``foldscan_schmittloop`` rise_transition), and the Schmitt triggers'
       tables grow to 12 by 14.
     - ``tests/unit/test_nldm.py``
       (``test_a_load_interval_gains_its_midpoint_just_past_the_limit``,
       ``test_a_plane_needs_no_added_points``,
       ``test_a_midpoint_off_by_the_allowance_after_the_last_pass_fails``); signoff's
       arcs check.
     - fixed
   * - L3
     - Setup and hold have no one definition. The tables are taken at a 10 % clock-to-Q
       pushout (setup) and a 10 % of VDD glitch on Q (hold), while signoff checks that
       the latch works at the value and is disturbed 30 % short of it, and the kit's
       constraint tables lie 33 % from ours at the median.
     - low
     - None in the definitions: signoff's arcs check judges every setup, hold and
       pulse width at a grid point by its own rule, and passes. The kit's constraints
       are not a bound, as signoff states.
     - ``tests/integration/test_constraint.py`` (each value works and is disturbed
       short of it, in a second process); ``tests/unit/test_constraint.py``.
     - open
   * - L4
     - The dynamic latch's closed states give supply power that is not the leakage of a
       held level. ``D&!GATE&Q_N`` gives -12.7 pW, steady to 0.01 pW over the last 4 ns of
       its run, so current driven in by the D source leaves through the supply; in
       ``!D&!GATE&!Q_N`` the power falls by 1.7 % over the same 4 ns as node x decays.
       The internal energy on Q_N from GATE is negative too.
     - low
     - None: the figures are written as measured, and signoff leaves out the states
       that its operating point loses. A level held on a floating node would need a
       time since the last edge, which Liberty has no place for.
     - signoff's arcs check (its note on ``foldscan_dlatchdyn``).
     - open
   * - L5
     - A job's closure read a name that a later job's set-up reused, as Python binds
       closures late: the power job of a latch would run on the constraint grid.
     - medium
     - Each job's grid has a name of its own, bound as a default argument where it
       changes in a loop.
     - ``tests/unit/test_liberty_build.py::test_each_job_of_a_latch_keeps_its_own_grid``.
     - fixed
   * - L6
     - A Verilog model's ``specify`` block holds one number a path, while the tables
       hold 49 or more.
     - low
     - Each ``specify`` delay, setup and hold is the middle entry of its table; signoff's
       liberty check holds each within its table's range.
     - signoff's liberty check.
     - fixed
   * - L7
     - The Liberty stage took 727 s of 2-core CI. Each constraint run re-parsed the
       circuit through ``alterparam`` and ``reset`` (about 20 % of a table), every
       halving ran at the 2 ps step limit, and the power runs stepped at 1 ps through
       settle windows of up to 18 ns (dlxtp_1's GATE to Q energy table 744k time
       points) in one process a cell, 158 s for dlxtp_1 alone.
     - low
     - The constraint deck alters full-precision PWL vectors without ``reset``. The
       first 11 halvings run at a 10 ps step limit and the last 5 at 2 ps on the
       midpoints of the whole window's bisection, the bracket moving up to 3 widths
       toward a limit outside it before falling back to the whole window (20 of 126
       coarse brackets moved, none fell back, 120 of 126 entries unchanged and the
       rest within 0.138 ps). The power jobs are split by table, and their step limit
       is a twentieth of the slew but no less than 20 ps, which moved no energy by more
       than 0.16 % but a 20 aJ entry of foldscan_schmittadj by 0.51 %; the dynamic
       latch's closed-state leakage keeps 1 ps, because its current moved 2.7 % at
       20 ps. Every written value stays within 1 % or 0.5 ps of the earlier build.
     - ``tests/integration/test_constraint.py`` (narrowed, moved and fallback searches
       give the whole-window value), ``tests/unit/test_power.py``,
       ``tests/unit/test_constraint.py``; signoff's arcs and rebuilt checks.
     - fixed
   * - M14
     - The admittance model took 460 s a Schmitt trigger, as Lawson's reweighting ran
       at every order.
     - low
     - Each order is tried without the reweighting first, which brings the step to
       5 s a cell; the model's rows (model_slope, model_pz, model_known) pass as before.
     - The wall time of the study stage in ``.ci/run``;
       ``tests/unit/test_admittance.py``.
     - fixed
   * - B1
     - The benches of foldscan_dlatchdyn and dfrtp_1 took tr_meas from the first load's
       first D direction alone, so a swapped edge or threshold on the other direction
       never reached the row. The static latches' ``--meas`` benches ran one direction
       too.
     - high
     - Every bench runs a ``.meas`` run at the first load in each D direction, and the row
       is the worse of the two. A process without its ``.meas`` run is an error, no longer
       a crash.
     - Rows ``tr_meas_*``. ``tests/unit/test_latch_bench.py``
       (``test_meas_only_takes_the_worst_direction``, ``test_meas_missing_or_garbled``
       in each direction, ``test_a_process_without_its_meas_run``).
     - fixed
   * - B2
     - A latch or hold bench judged any study file of its cell and corner, whatever
       netlist it was made on. The latch bench wrote its own Tc beside the study's and
       judged nothing with it.
     - high
     - A skew bench refuses a study whose Tc differs from its own bisection by more than
       the least Delta T that the study's fits used, so that every fitted point keeps its
       side. The hold bench refuses a study whose V_M lies more than ``pz_op`` (1 uV) from
       the operating point that its ``.pz`` run settles to from there.
     - ``tests/unit/test_latch_bench.py`` (Tc 1.01 and 0.99 of the bound on both sides,
       the least of either side's fitted skews, TC2 of the dynamic latch);
       ``tests/integration/test_bench.py::test_a_study_v_m_off_this_netlist_s_op_is_refused``
       (1.5 and 0.5 uV, both signs).
     - fixed
   * - B3
     - ``foldscan/bench.py`` and ``foldscan/study.py`` imported each other.
     - low
     - The study file's writing, time stamp and reading under a bench live in
       ``foldscan/studyfile.py``, which imports neither.
     - ``tests/unit/test_studyfile.py``.
     - fixed
   * - B4
     - ``pytest.approx`` passes any two values within 1e-12 of each other, so every test
       of a figure in picoseconds, femtofarads or femtojoules passed whatever the code
       gave. About 130 comparisons in the unit tests were of that kind; a mutant that
       made a pin's rise capacitance the largest change (4 fF for 1 fF) passed.
     - high
     - ``tests/conftest.py`` makes ``pytest.approx`` relative (1e-6) unless a test names
       ``abs``. One test then failed on its own input: the energy of a current step holds
       the trapezoid's half sample (1e-3), now in its hand value.
     - The unit and integration tests; the mutant of ``liberty/power.py:130`` fails
       ``test_rise_and_fall_capacitance_are_the_geometric_mean_of_the_ends``.
     - fixed
   * - B5
     - Two more mutants lived: ``inverse`` of the dynamic latch's transfer with ``<``
       for ``<=`` (a sample exactly at the level), and ``slope_at_zero`` reading a second
       numerator coefficient that a constant numerator lacks.
     - low
     - Tests with a last sample exactly at the level (and a level just past it), a plateau
       at the level, and H(s) = g / (1 + s tau) against -g tau.
     - ``tests/unit/test_dynamic.py``, ``tests/unit/test_admittance.py``.
     - fixed
   * - B6
     - The study stage ran past its 1200 s budget (1253 s on 2 cores) once the hold loop
       models joined it. ``make study`` wrote the report twice, and each latch's study left
       a worker idle while its last sweep ran.
     - low
     - The latches' studies share one set of workers, the longest sweeps first, and
       ``foldscan study --no-report`` leaves the report to ``foldscan report``. The study
       files are the same run for run (every tr of the four latch studies compared).
     - The stage table of ``.ci/run``; ``tests/unit/test_pool.py``,
       ``tests/unit/test_bench.py::test_the_study_writes_its_report_unless_told_not_to``.
     - fixed
   * - B7
     - The hold loop model's tau is not the rate at which a transient leaves the saddle.
       At 8.95 fF, foldscan_dlatch's model and ``.pz`` give 53.75 ps; two transients of the
       whole cell started at V_M +- 0.1 uV part at 53.56 ps (0.35 % faster), and the side
       fits of the sweeps lie at 53.46 to 53.64 ps. Single transients from V_M + dx and
       V_M - dx (dx 1e-8 to 1e-4 V) escape at 53.40 ps per e-fold of dx where Q rises and at
       53.74 ps where Q falls; from dx of 1e-9 V down both escape at 53.74 ps. reltol 1e-8,
       vntol 1e-12, ``bypass=0``, tmax 0.1 ps and gear moved none of these by more than
       0.03 %. With 1 nA drawn from x, so that the feedback transmission gate carries a
       current and sits off Vds = 0, both directions escape at 53.38 to 53.48 ps: the
       gate's transistors, at Vds = 0 in hold, give the loop a rate that depends on the sign
       Vds takes, and the op's own few nV set the model's (the falling side's). The op puts
       Q 1.77 nV under x, and moving the op 4.4 uV off V_M with 10 nA into Q (scratch runs of
       ``decks/pz.sp`` at 15 fF) changes that by 0.03 %, so no operating point gives the
       rising side's rate. Across the loads the
       saddle tau lies 0.21 to 0.89 % under the model's. At 0.5 fF the saddle runs fitted
       each on its own grow at 30.67 ps with Q rising and 31.17 ps with Q falling (model
       31.19 ps). Row window_deep's restarts inherit it: within one stage of the D-fall left
       side, the runs started above a few nV gain 70.6 ps a decade (30.67 ps) and those below
       71.8 ps (31.17 ps), while the stage's Delta T scale comes from two states above that
       level, so its deeper runs are misplaced and the anchored window already lies 15.7 %
       over them at 1.0 ns, inside the first stage. The restart's answer moves with where it
       starts: 6.07 %, 4.3 %, no decision and 77.4 % (D rise left, D fall right, D rise
       right, D fall left) with t_h 9 tau before the escape, 5.39 %, 21.1 %, 118 % and 153 %
       with 6 tau.
     - high
     - The study measures the saddle tau at every load with a model
       (``foldscan/latch/saddle.py``, ``decks/saddle.sp``), with each run's own tau (the
       forced node rising and falling), and the report prints them beside the model's and
       ``.pz``'s. The window past the deepest run still bends toward the model's
       tau at the rate of the model's slowest stable root, which misses row window_deep on
       the sides where Q ends high; foldscan_dlatch's window past its deepest run is
       therefore left out of the Liberty (study.toml [liberty] window_left_out).
     - ``tests/unit/test_saddle.py``, ``tests/integration/test_saddle.py`` (55.542 ps at
       10 fF against the hold study's direct runs' 55.544 ps, within 0.1 %; each run on its
       own 55.39 ps with Q rising and 55.70 ps with Q falling, model 55.73 ps);
       ``window:foldscan_dlatch:tt`` on ``signoff/pending``.
     - open
   * - B8
     - A kept run whose output only touches its old level raised IndexError when D fell.
       ``skew.outcome`` counted Q dipping to exactly 0.9 VDD as leaving the level, while
       ``crossings`` counts a point at the level as above it and found no crossing back.
       The mirror case with D rising was right. A case at each limit, written to tell the
       mutation draw's survivors apart, found it.
     - low
     - A falling output is mirrored before both tests, so a touch counts as leaving the
       level either way and its crossing back is found.
     - ``tests/unit/test_skew.py::test_peak_exactly_at_the_old_level_is_kept`` (both
       directions).
     - fixed
   * - B9
     - A restart kicks the state. Restarting a saved state with ``.ic`` moves the loop node
       by a nearly fixed few 1e-8 V along the unstable mode within its first 20 fs (dfrtp_1,
       at 3.42 fF: about -2e-8 V with D rising and -1.1e-7 V with D falling, the same under
       reltol 1e-8, tmax 0.5 ps, gear, and a model copy with rbodymod = 0). Each stage's base
       state lay about 14 times nearer the separatrix than the one before, so the kick over
       that distance grew from 0.8 % to 79 % of the ratio agreement by the third stage.
     - high
     - t_h lies 6 tau before the escape, not 9, and the next stage starts from the run at
       r = 1e-5, the farther of the two cut runs, so every stage's base state lies as far
       from the separatrix as the first. dfrtp_1's ratio agreements fell to 0.25 % at worst
       and dlxtp_1's to 0.18 %; W at 2.5 ns moved under 2 %. What in ngspice's start from
       held ``.ic`` nodes gives the kick was not found.
     - ``tests/unit/test_restart.py``, ``tests/integration/test_restart.py``; row
       window_deep_dlxtp_1; ``window:sky130_fd_sc_hd__dfrtp_1:tt`` on ``signoff/pending``.
     - fixed in the restart; the kick itself is open
   * - B10
     - GATE to Q depends on what drives D. In the mapped synchroniser at 1 GHz the first
       latch, whose D comes from an ideal source, opens in 96.4 ps (Q rising) and 70.6 ps
       (falling), while each latch whose D another latch drives takes 109 and 82 ps, and
       117 and 90 ps into Q's 1.5 fF. As such a latch opens, its storage node shares charge
       with D, which dips 0.26 V. OpenSTA's 101 and 75 ps, from the table characterised
       with D on an ideal source, lie 4.8 % over to 12.9 % under.
     - high
     - D is buffered (B12), so no latch shares its storage node's charge with D's driver, and
       the table taken with D on an ideal source holds with a cell on D.
     - ``make paths`` in CI's libcheck stage; row sta_paths_sync2 of ``signoff/foldscan.toml``
       and row sta_paths_sync2kit of ``signoff/kitcells.toml``, each with its fault
       double_gate_q.
     - fixed
   * - B11
     - foldscan_dlatch's setup and pulse width grew with Q's load, 725 ps against the
       table's 30 ps at 160 fF.
     - high
     - The constraint tables take Q's load as an axis (``related_output_pin``).
     - rows ``*_qload_dlatch``
     - fixed
   * - B12
     - Both latches' D loaded the storage node while GATE was high: a kit inv_1's setup path
       was 21 % optimistic.
     - high
     - Two inverters buffer D; pin capacitance counts charge between the slew thresholds.
     - rows ``dpin_*``; fault unbuffered_d
     - fixed

Runs quoted
-----------

The figures of this round come from ``python -m foldscan study -j 8`` at tt
(``build/study/tt/*.json``), from ``pytest tests/integration/test_eigenvector.py``, and,
for M2, from scratch runs of the admittance fit at orders 1 to 6 over every Vin of
``foldscan_schmitt6``. The other figures in the failing cases of DR1 to DR14 were
measured on trial circuits of other sizing before the code was built (ngspice 45, sky130
tt), not on the project's cells.

The figures of DR4, DR11, R2-1 and M5 to M13 come from ``python -m foldscan study -j 8`` at
tt with the latches' skew study (``build/study/tt/*_skew.json``), run on commit 773a18c
with the changes of the following commit.

The figures of DR8, DR9 and L1 to L6 come from ``make study`` at tt (``python -m
foldscan liberty``, 8 workers, ``build/lib/tt/liberty.json``) and signoff run whole on
both configurations, on commit ab1f6c8 with the changes of the following commit (L4's
steadiness from the raw files of that run's leakage transients). The
0.93 of L2 and the 0.25 of L1 were measured by trial runs of the tables on the plain kit
grid and at reltol 1e-6 before the refinement was built.

The figures of DR16 and L7 come from ``python -m foldscan liberty -j 2`` under
``taskset -c 2,3`` (the build of 3eaaa02 against the build of a2fb577, run back to back in
pairs, every written value compared), from ``signoff sim`` of each bench before and after,
and from ``.ci/run`` on a fresh clone under ``taskset -c 0,1`` (the stage table in the
README). The figures in the failing cases of DR15 and DR17 to DR19 are quoted from the
third review round and were not measured again here.

DR1 is covered by ``synth/check.py``, which fails ``make synth`` on any cell other than
exactly four foldscan_dlatch, and by ``tests/integration/test_synth.py``.

The count in B4 comes from a run of ``tests/unit`` with ``pytest.approx`` wrapped to list
every call whose expected value was under 1e-9 in size and named no ``abs`` (130 lines in
15 files). The mutants of B4 and B5 are those of the mutation draw on 346909c, applied one
at a time and run under the tests of their module.

The figures of DR15 and DR19 in the fix column come from ``python -m foldscan study``
at tt on the commit that added ``foldscan/latch/window.py`` (the hold loop models, their
``.pz`` and the anchors), from ``signoff run`` of both configurations on that build
(model_pz 0.034 % for dlxtp_1 and 0.0065 % for dfrtp_1), and from ``python -m
foldscan.latch.restart`` (``perturb = "blend"``) against that study's anchors. The
figures of DR18 come from ``python -m foldscan.latch.restart`` with its settings of
study.toml on the commit that added ``foldscan/latch/saddle.py``, on the six sides named,
against the anchors of ``make study`` of 430608b (the same sweeps). Earlier restarts, from
the deepest run cut at 0.6 of its tr, had put the extrapolation 10.6 % over the dlatch's
D-rise right side at 2.5 ns, and one cut 6 tau before a run's tr lay 2 ps off the sweep.
The figures of B7 come from that study's saddle runs and from single runs of
``decks/saddle.sp``'s circuit by hand, each with one dx. Its 0.5 fF figures, each run's own
tau and the stage slopes of the restarts, come from ``foldscan/latch/saddle.py`` run by hand
at 0.5 fF and from ``python -m foldscan.latch.deep --cell foldscan_dlatch`` on commit
e6aacc5, against the study of e863813; the window_unseen figures of DR18 from
``foldscan.latch.mtbf.window_unseen`` on that study. The restart figures of DR18, B7 and B9
with t_h 6 tau before the escape come from ``python -m foldscan.latch.deep`` on commit
416713c against ``python -m foldscan study`` of commit 02fc78c; B9's kick and its
settings were measured by single restarts of dfrtp_1's stage-two state, once and again
after 50 ps, and by ``python -m foldscan.latch.restart`` with each setting changed alone.
The figures of DR17 and B10 come from ``make paths`` on the Liberty of ``make study`` at
commit 2311640 (dlxtp_1's with the code of the commit that added ``make synth-kit``), and
the 0.26 V dip from that run's raw file.

The failing case of B12 comes from ``python -m foldscan.liberty.dpin`` on the Liberty of
ffc14b2. The foldscan_dlatch restart figures of DR18, the 1.68 % of window_unseen there and
the fix figures of B10 come from ``python -m foldscan.latch.deep``, ``signoff run`` and
``make paths`` on the study and Liberty of 42b2080, which buffered D.
