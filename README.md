# foldscan

foldscan finds the metastable states and resolution constants of CMOS bistables on
sky130 with ngspice, compares the ways of finding them on the same decks, and (from
step 7 of the plan on) writes Liberty that OpenSTA and Yosys read. The plan is
`shared/architecture.md` beside this repository. Built so far are steps 1 to 5 and the
small-signal model at V_M on the three Schmitt triggers, the static latch's storage loop
in hold through the same methods, and the skew study (step 6) with MTBF of both own
latches and of the kit's dlxtp_1 and dfrtp_1; everything else stands in `signoff/pending`.

## Set-up: the two commands

    make study    # the main job on the default cells and latches at tt -> build/study/tt/*.json, build/report/
    make test     # the tests (pytest): unit tests and small ngspice runs

Both make a venv in `.venv` first (`python3.11 -m venv`, then `pip install -e .`).
`.ci/run` installs the rest (the apt packages make and python3-venv), runs both and then
`signoff run` whole on `signoff/foldscan.toml` (own cells) and `signoff/kitcells.toml`
(dlxtp_1 and dfrtp_1).

Once the study has run, you can ask for the MTBF of a characterised latch at any load
within its characterised range:

    .venv/bin/python -m foldscan mtbf --cell foldscan_dlatch --fclk 200e6 --fdata 12.5e6 --tsetup 0.5e-9 --load 5e-15

## Status

`signoff run` passes every row and fault that `signoff/foldscan.toml` and
`signoff/kitcells.toml` hold. That is not a release: the parts of the plan not built yet
(the Liberty of step 7, the synchroniser, the playback, other corners and kits) stand on
`signoff/pending`, which `.ci/run` prints.

## Tools the project needs

These are used where the machine has them, and are not installed by the project:

- **signoff**, the project's sign-off (`signoff help`). `make signoff` runs it with the
  venv on PATH, as CI does. Its last line is the verdict: only **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means all that failed is on `signoff/pending`.
- **ngspice** 45, **OpenSTA** (`sta`) and **Yosys**; `.ci/run` fails with a message when
  one is missing.
- The sky130A kit under `$PDK_ROOT`: device models from `libs.tech/combined`, the
  kit cells' SPICE and Liberty from `libs.ref/sky130_fd_sc_hd`.

Python packages (pyproject.toml): numpy, scipy, matplotlib, spicelib (raw files),
liberty-parser (the kit's Liberty header), jinja2 (deck templates), rich (progress),
pytest. All are served by PyPI under those names.

## The flow

    cells/     the five own cells (.spice) and cells.toml: ports, sense, probes, loop nodes, bias
    decks/     SPICE deck templates, one per analysis: hyst.sp, dcmap.sp, release.sp, loopgain.sp,
               inversion.sp, newton.sp, admittance.sp, pz.sp, skew.sp
    foldscan/  kit.py        corners, model header, the kit's Liberty header
               cells.py      cells.toml
               ngspice.py    render a deck, run it in build/runs/CORNER/CELL/ANALYSIS/, read its raw files
               pool.py       N workers, fixed job order, progress bar
               measure.py    signs, the rising-pair rule, the tau band and the run sizing
               hyst.py       stable branches, V_L, V_H, the chord
               map.py        I_out map, V_M^map in the refined window, map_repel
               admittance.py the small-signal model at V_M: AC fit, tau at any load, .pz check
               cint.py       C_int(Vin) of the single-node cells, from released transients at two loads
               expfit.py     expAC, expDC, direct tau at the unseen Vin, the known capacitor, tau(Vin)
               loopgain.py   A^2 with the loop broken at the feedback net, p from A^2
               inversion.py  V_M under the controller I_L = p I_out and its settle rule
               newton.py     ngspice's op seeded on the chord, continuation along Vin
               storage.py    the static latch's storage loop in hold, through the same methods
               latch/        skew.py (sweeps, regions, floor, side fits, check skews), fits.py
                             (tau and T0 against load), mtbf.py, study.py (a latch's sweeps and figures)
               compare.py    the tau gates at the unseen Vin, vm_spread, the model's figures
               pending.py    reads signoff/pending; an accuracy gate never stands there
               study.py      the steps in order over the cells; cli.py the commands
               report/       markdown and PNGs, one module a step
    study.toml grids, loads, tested and unseen Vin, the limits of each step
    signoff/   foldscan.toml and kitcells.toml (benches and rows), pending (the one list of what is open)
    doc/       design_review.rst, the design review table
    reports/   committed short reports, each naming the run that made it
    tests/     unit/, integration/ (small ngspice runs), cases/, fixtures/, faults/

Every analysis is one ngspice process for one cell (a whole sweep or a list of
transients in `.control`), run as `ngspice -b` in its own folder with a `.spiceinit`
holding `set num_threads=1`. Any ngspice error, failed `.meas`, or raw file that is
missing, cut short, of the wrong kind (real or complex) or not following the deck's
sweep is an error naming the deck.

### The small-signal model

`admittance.sp` holds the output at V_M^newton with `ac 1` on the forcing source, so
i(Vout) from 1 Hz to 1 THz is the cell's output admittance H(jw), and each loop node's
voltage is its transfer from the output. A rational fit N(s)/D(s) in the band from
1/100 to 100 times 1/tau (Sanathanan-Koerner iterations solved by `numpy.linalg.svd`,
refined where needed by Levenberg-Marquardt, `scipy.optimize.least_squares`) is taken
at the lowest order whose worst relative residual in the band is under
`study.toml [model] residual`. From it come H(0), tau at any load as the one positive
real root of N(s) - s C_L D(s) in the band, the slowest stable root, and the loop
nodes' transfers at s = 1/tau. A fit that misses its bound at order 6, or a root
structure other than one positive real root in the band, is an error naming the cell
and Vin.

The model is checked three ways: H(0) against the DC slope of the forced-output
current over V_M^newton +/- 0.1 mV at every tested Vin (row model_slope), tau against
the positive pole of ngspice's `.pz` on the loaded cell at the middle of the line
(model_pz), and, on the multi-node cells, a known 2 fF at the output recovered from
direct runs through the model's tau(C_L) (model_known).

A cell with `loop_nodes` in cells.toml is a multi-node loop (foldscan_schmittloop, and
foldscan_dlatch's storage loop in hold). Its expDC is the model's tau, and its expAC,
direct and known-capacitor runs start on the unstable eigenvector: `.ic` sets every
loop node from the model's transfer at s = 1/tau.

### Released transients

`release.sp` is the one transient template: it holds the output (and on a multi-node
cell each loop node) at a start voltage for the operating point (`.ic`, without `uic`,
so every other node settles to it) and releases it. C_int, map_repel, expAC, the direct
tau runs and the known-capacitor runs all use it. A tau run's step is the model's tau
over `steps_per_tau`, and it stops on the band's top by `stop when`, after `delete all`;
a run that has not passed the top after `limit_tau` tau fails its point. The slopes of
ln|V'out| over the band's lower and upper halves, taken as up/down means like tau itself,
must agree within `study.toml [tau] halves`, which catches a start that excites a
second mode.

### Latch skew sweeps

For a latch, each load and D direction is one ngspice process (`decks/skew.sp`). D moves
at skew T before the closing clock edge. The process first finds the window centre Tc by
a bisection of `bisect_steps` halvings on the output's final level, then runs D at
T = Tc + Delta T (the side where the new level is taken) and Tc - Delta T (the side where
the old level is kept), Delta T from 1 ps down to 1e-24 s, and the check skews between
them. The control language passes numbers on with six digits, so the skew travels as
three six-digit parts. tr runs from the clock's 50 % point to the output's last crossing
of 90 % of VDD (rising) or 10 % (falling), and the deck's `.meas` takes one run's tr again
with those thresholds written in the deck (row tr_meas).

Each run falls in a region: metastable (tr above tr0 plus twice the tau that the list's
median gain gives), normal, no change, censored (ended between the thresholds), or the
other side (below the floor, where Tc itself is unsure). The floor is the first decade
below the knee whose tr gain falls under 80 % of the median; each side's fit,
tr = tau ln(T0 / Delta T), uses its metastable runs at 100 times the floor and above, and
the window's T0 is the sum of the sides'. A buffered output can stay at its level while
the latch hangs; such a side records the shortest tr it shows (`visible_from`), or has no
window at all. The check skews, never fitted, judge the fits (row tr_predict: the worst
error as a share of the larger of 5 % of tr and 2 ps).

foldscan_dlatch's Q is a loop node, so its sweeps run at the kit's load index points up
to 23.4 fF. ln tau and ln T0 of each side are interpolated against ln load, and judged at
15 fF, a load no fit sees, by the tr they predict at that sweep's check skews
(load_predict); the hold loop's small-signal model gives tau at each load (model_tau).
`foldscan mtbf` evaluates MTBF = 1 / (f_D f_CK Delta T(tr)), tr = 1 / (2 f_CK) - t_S
(Analysis of Metastable Operation in a CMOS Dynamic D-Latch, section 5), with the window
of each D direction at the load, and refuses a load outside the characterised range.

The dynamic latch (`decks/skewdyn.sp`, `foldscan/latch/dynamic.py`) has no window centre.
Its output inverter's DC transfer gives V_TIL and V_TIH (the unity-gain points), and an AC
sweep into D the switch's R_eff and the node's C_X for the RC estimate of TC1 and TC2 (the
same paper, equation 3), which the report prints as a figure only. The process bisects on
the output's final level for TC1 (it leaves its old level) and TC2 (it reaches the new one),
then runs a map across the four regions and the list of T - TC2 on the region-3 side, where
Delta T_2 = A exp(-tr / tau) is fitted (equation 5) and judged at its check skews. The
switch node's held level across the map gives TC1 and TC2 again (row tc_agree). Its MTBF is
1 / (f_D f_CK (TC2 - TC1 + A exp(-tr / tau))).

For dfrtp_1 the master's sweeps hold CLK high after the closing edge, after a clock pulse
that loads D's old level into both stages. The slave's tau comes from the small-signal model
of its loop in hold (CLK low; the loop nodes read from the kit's netlist and named in
cells.toml), taken with the flop's load on Q, and again from sweeps whose CLK falls 200 ps
after the closing edge while the master still hangs (row slave_tau). `foldscan mtbf` gives a
flop exp(T_high / tau_m + (T_low - t_S) / tau_s) / (T0 f_clk f_data), and never the latch
formula.

## Own model header

foldscan's header for a corner is that corner's section of
`libs.tech/combined/sky130.lib.spice` with its includes written out, keeping the
parameter files, the continuous fet models and the kit cells' special fets: loading
the whole section takes about 14 s a process on this machine and 0.2 s without the
resistor, capacitor, diode and RF models, which no cell here uses. Under a signoff
bench the decks use `$SIGNOFF_HEADER` (the whole section) and `$SIGNOFF_NETLIST`
instead.
