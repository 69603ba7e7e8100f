# foldscan

foldscan finds the metastable states and resolution constants of CMOS bistables on
sky130 with ngspice, compares the ways of finding them on the same decks, and writes
Liberty that OpenSTA and Yosys read. The plan is `shared/architecture.md` beside this
repository. Built so far are steps 1 to 5 and the small-signal model at V_M on the three
Schmitt triggers, the static latch's storage loop in hold through the same methods, the
skew study (step 6) with MTBF of both own latches and of the kit's dlxtp_1 and dfrtp_1,
the Liberty half of step 7 (the five own cells and dlxtp_1 at tt with their
metastability attributes), and the two-phase latch synchroniser mapped by Yosys and timed
by OpenSTA. Everything else stands in `signoff/pending`.

## Set-up: the two commands

    make study    # the study, the Liberty and the report at tt -> build/study/tt/, build/lib/tt/, build/report/
    make test     # the tests (pytest): unit tests and small ngspice runs

Both make a venv in `.venv` first (`python3.11 -m venv`, then `pip install -e .`).
`.ci/run` installs the rest (the apt packages make and python3-venv), runs both, reads
every written Liberty with OpenSTA and Yosys (`make libcheck`), and then runs
`signoff run` whole on `signoff/foldscan.toml` (own cells) and `signoff/kitcells.toml`
(dlxtp_1 and dfrtp_1). It prints the wall time of each stage.

Once the study has run, you can ask for the MTBF of a characterised latch at any load
within its characterised range:

    .venv/bin/python -m foldscan mtbf --cell foldscan_dlatch --fclk 200e6 --fdata 12.5e6 --tsetup 0.5e-9 --load 5e-15

## CI budget

`.ci/run` must end within 60 minutes on 2 cores, and 45 minutes is the working limit, so
that a slower machine still lands. Each stage is held to the limit below, and a new part
of the flow joins the stage that runs it only while that stage stays within its limit.
The measured times come from `.ci/run` on a fresh clone of commit 0cbe620 with an empty
HOME under `taskset -c 0,1`, 38.9 minutes in all, on a quiet machine. The study and signoff
stages end within 25 s and 6 s of their limits, and other runs of the same flow passed them:
signoff took 560 s on 9d8a893, and the study 1249 s and signoff 592 s on f1cf6a1 (39.7
minutes in all). Those stages are over budget until their cost comes down
(`plan:ci:stage_budget` on `signoff/pending`).

| stage | what runs | measured [s] | limit [s] |
|---|---|---|---|
| install | apt packages, the venv | 51 | 120 |
| tests | `make test` | 247 | 330 |
| study | `make study`: the study, the Liberty and the report | 1175 | 1200 |
| libcheck | OpenSTA and Yosys read every written Liberty, then `make synth`, `make synth-kit`, `make sta` and `make paths` | 14 | 30 |
| signoff | `signoff run signoff/foldscan.toml` | 544 | 550 |
| kitcells | `signoff run signoff/kitcells.toml`, with row window_deep's restarted runs and the synchroniser's paths | 300 | 470 |
| total | | 2331 | 2700 |

The buffer on the latches' D grew the flow by about 830 s over the run of 7ef7290 (1492 s):
foldscan_dlatch's sweeps step at 1 ps and run at a sixth load, in the study and again in its
signoff bench, and the buffered latches' constraint runs take longer (the Liberty took
367.8 s, 732.8 s summed over its jobs, against 271.6 s and 540.0 s). Signoff gained the dpin
and synchroniser benches and two faults, and its bench dlatchskew (387 s on one of the two
cores in the run of 9d8a893) sets the stage's length. The three Schmitt triggers' studies,
which that change left alone, took 40, 46 and 44 s in the run of 0cbe620, 34, 38 and 32 s in
that of 9d8a893, 30, 31 and 31 s in that of 7ef7290 and 37, 39 and 38 s in that of 4ade6c0.
The times vary between runs on the same machine by up to 1.7 times between hours of the
same day, and short jobs on the machine's other cores slow every stage: at the slow end of
that spread this flow would take more than the working limit. A step limit of 2 ps would
save about 400 s, but its sweeps met their check skews three times less closely (tr_predict 0.545
against 0.165, in a study of foldscan_dlatch alone at 2 ps on 01e4157), and the coarse sweep
of `tests/integration/test_skew.py` kept only 2 metastable runs on a side. Under signoff,
every ngspice process loads the kit's whole model section, so a bench simulates only what
its rows judge (see Sign-off benches).

## Status

`signoff run` on `signoff/foldscan.toml` and `signoff/kitcells.toml` ends in SIGNOFF
OPEN or SIGNOFF PASS; only **SIGNOFF PASS** is signed off. Every item that fails stands
on `signoff/pending` by name, and so does every part of the plan not built yet (the
synchroniser's chain MTBF, the playback, other corners and kits, dfrtp_1's Liberty). `.ci/run` prints that list; it is not a release while the list holds a
row.

## Tools the project needs

These are used where the machine has them, and are not installed by the project:

- **signoff**, the project's sign-off (`signoff help`). `make signoff` runs it with the
  venv on PATH, as CI does. Its last line is the verdict: only **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means all that failed is on `signoff/pending`.
- **ngspice** 45, **OpenSTA** (`sta`, which `sta/read_libs.tcl` runs on every written
  Liberty) and **Yosys** (`read_liberty -lib`); `.ci/run` fails with a message when one
  is missing.
- The sky130A kit under `$PDK_ROOT`: device models from `libs.tech/combined`, the
  kit cells' SPICE and Liberty from `libs.ref/sky130_fd_sc_hd`.

Python packages (pyproject.toml): numpy, scipy, matplotlib, spicelib (raw files),
liberty-parser (the kit's Liberty: header, index grids, tables and driver waveform), jinja2 (deck templates), rich (progress),
pytest. All are served by PyPI under those names.

## The flow

    cells/     the five own cells (.spice), their Verilog models (.v, copied from a `foldscan liberty`
               build) and cells.toml: ports, sense, probes, loop nodes, bias
    decks/     SPICE deck templates, one per analysis: hyst.sp, dcmap.sp, release.sp, loopgain.sp,
               inversion.sp, newton.sp, admittance.sp, pz.sp, transfer.sp, skew.sp, skewdyn.sp,
               and for the Liberty nldm.sp, constraint.sp, power.sp
    foldscan/  kit.py        corners, model header, the kit's Liberty header
               cells.py      cells.toml
               ngspice.py    render a deck, run it in build/runs/CORNER/CELL/ANALYSIS/, read its raw files
               pool.py       N workers, fixed job order, progress bar; one shared set of workers for
                             the latches' studies side by side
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
                             (tau and T0 against load), mtbf.py, study.py (a latch's sweeps and figures),
                             restart.py (restarted runs past the floor), deep.py (row window_deep),
                             saddle.py (growth at the saddle)
               liberty/      arcs.py (arcs and stimuli), nldm.py (delay and transition tables),
                             constraint.py (setup, hold, min_pulse_width), power.py (capacitance,
                             leakage, internal power), attributes.py (metastability), writer.py,
                             verilog.py, check.py (liberty_attrs), build.py (jobs and files)
               compare.py    the tau gates at the unseen Vin, vm_spread, the model's figures
               studyfile.py  study files: writing, time stamps, reading under a bench (dated
                             against the Liberty)
               bench.py      the Schmitt triggers' and the hold loop's benches; latch/bench.py the latches'
               pending.py    reads signoff/pending; an accuracy gate never stands there
               study.py      the steps in order over the cells; cli.py the commands
               report/       markdown and PNGs, one module a step
    study.toml grids, loads, tested and unseen Vin, the limits of each step
    signoff/   foldscan.toml and kitcells.toml (benches and rows), pending (the one list of what is open)
    synth/     sync2.v, the two-phase latch synchroniser; sync2.ys, its Yosys script; check.py
    sta/       read_libs.tcl: OpenSTA reads every written Liberty, failing on any warning;
               sync2.sdc and sync2.tcl: OpenSTA times the mapped synchroniser; slacks.tcl:
               its SDF read-back's slack comparison
    liberty/   the committed sample of the written Liberty (one cell), held against each build
    doc/       design_review.rst, the design review table
    reports/   committed short reports, each naming the run that made it
    tests/     unit/, integration/ (small ngspice runs, Yosys and OpenSTA), cases/, fixtures/, faults/

Every analysis is one ngspice process for one cell (a whole sweep or a list of
transients in `.control`), run as `ngspice -b` in its own folder with a `.spiceinit`
holding `set num_threads=1`. Any ngspice error, failed `.meas`, or raw file that is
missing, cut short, of the wrong kind (real or complex) or not following the deck's
sweep is an error naming the deck. The latches' skew studies run side by side on one set of
workers, the flop's and the kit latch's long sweeps first, so that no worker idles while
another cell's last sweep ends. `make study` runs `foldscan study --no-report` and leaves
the report to `foldscan report` after the Liberty.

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
with those thresholds written in the deck, at the first load in each D direction (row
tr_meas, the worse of the two).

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
to 23.4 fF and at 12 fF. ln tau and ln T0 of each side are interpolated against ln load, and
judged at 15 fF, a load no fit sees, by the tr they predict at that sweep's check skews
(load_predict); the hold loop's small-signal model gives tau at each load (model_tau).

### The hold loop past the swept skews

The side fits describe tr only over the skews that were run. On a cell with a slow node
beside its loop (dlxtp_1's buffered Q, dfrtp_1's transparent slave) their slope has not
reached the loop's own tau by the deepest run, so every latching cell has a small-signal
model of its hold loop at each characterised load. foldscan_dlatch's is the storage
loop's model of `foldscan/storage.py`. For the kit cells, the loop named by `hold_nodes`
in `cells/cells.toml` is made a cell of its own: its first node becomes a port that the
model forces, the load sits on Q inside the subcircuit, and `hold_pins` hold the loop
closed.

| cell | hold loop | held by |
|---|---|---|
| foldscan_dlatch | x, y, Q | GATE low |
| dlxtp_1 | a_560_47#, a_713_21# (Q buffered behind it) | GATE low |
| dfrtp_1, master | a_543_47#, a_761_289# (the slave transparent behind it) | CLK high |
| dfrtp_1, slave | a_1108_47#, a_1283_21# | CLK low |

Each model gives tau and tau_s, the time constant of its slowest stable root, and the
study runs ngspice's `.pz` at each load against it. It also starts two transients of the
whole cell, held closed, at V_M + 0.1 uV and V_M - 0.1 uV on the forced node
(`foldscan/latch/saddle.py`, `decks/saddle.sp`, study.toml [saddle]): half their
difference grows as exp(t / tau), and that saddle tau, fitted where it lies between 300
times 0.1 uV and 1e-3 VDD, is printed beside the model's. On foldscan_dlatch it lies 0.21
to 0.89 % under the model's, and the sweeps' side fits lie with it (review row B7 names
the runs).

Past the deepest metastable run above the fit limit (tr t_d at Delta T W(t_d)), with s_d
the local slope between that run and the one above it, the window of each side is carried
toward the model's tau at the rate of tau_s:

    ln W(t) = ln W(t_d) - (t - t_d) / tau - (1 / s_d - 1 / tau) tau_s (1 - exp(-(t - t_d) / tau_s))

Inside the swept range the side fits stand, and a settling time shorter than a side's
shortest swept tr is refused. The study file holds each side's anchor (t_d, W(t_d), s_d,
tau, tau_s) under `figures/windows`, and the model's figures under `figures/loop`.
`foldscan mtbf` evaluates MTBF = 1 / (f_D f_CK Delta T(tr)), tr = 1 / (2 f_CK) - t_S
(Analysis of Metastable Operation in a CMOS Dynamic D-Latch, section 5), with Delta T(tr)
the mean over D rising and falling of the sum over each direction's sides. Between two
characterised loads, ln Delta T(tr) + tr / tau is interpolated linearly against ln load at
that tr, and tr / tau at the load itself is taken off again, where tau is the hold loop
model's: the own latch's model at the load itself, and a kit latch's ln tau interpolated
between its models at the characterised loads. So a side that has a window at one load
only still adds its share. It prints whether the window at tr is measured or carried past a
side's deepest run, and refuses a load outside the characterised range and a tr shorter
than the shortest swept tr of a side that shows there (naming the cell, load and side).

Row window_unseen holds that interpolation to foldscan_dlatch's 15 fF sweep, which no fit
sees, at a third and two thirds of the settling times that every side's fitted runs share
there (0.76 and 1.12 ns), against that sweep's own fits, within 5 %. The bench simulates
the 15 fF sweep again under signoff. In `signoff run` on the build of the commit that
buffered D it lies 1.68 % over. Without the 12 fF sweep, the window interpolated between
8.95 and 23.4 fF lay 5.35 % over. dlxtp_1 has no unseen load yet (`signoff/pending`).

A second simulation, run by hand and by no study yet, carries a side past the floor
(`foldscan/latch/restart.py`, `decks/restart.sp`, study.toml [restart]):

    .venv/bin/python -m foldscan.latch.restart --cell foldscan_dlatch --load 8.95062f \
        --direction rise --side right --study build/study/tt/foldscan_dlatch_skew.json

The base run, the deepest metastable run at `above` (100) times fit_limit or more, is run
once whole to find where its loop node leaves its hang (by 0.1 VDD from its level 8 tau
after the clock); a buffered output crosses later, or never. The base run and the next
larger Delta T are then run again and cut at t_h, `remaining` (9) times the side's tau
before that escape, every node saved: there the state still lies on the straight part of
the hang, and the clock edge's own transient has died. A new transient starts from the
first state with `.ic` on every node, each node moved by a share a of its step toward the
second state, and a is bisected to the separatrix a*. Along that step Delta T(a) = Delta
T1 + a (Delta T2 - Delta T1), so a* must lie near -Delta T1 / (Delta T2 - Delta T1) (the
ratio agreement), and a run at a lies |a - a*| (Delta T2 - Delta T1) from Tc. An operating
point with the `.ic` nodes held sets the devices' internal body nodes, which take no `.ic`
(`uic` leaves them at 0 V and moves the separatrix). The first restarted runs fall among
the sweep's own deepest runs, and the run prints the largest difference in tr there. Each
later stage restarts from two runs of the one before, at r = 1e-6 and 1e-5, cut where the
shallower lies `remaining` tau from its escape, until a stage's runs above its floor pass
every settling time of `w_at`, at most `stages` (6) stages. Offsetting the loop node
alone (`perturb = "loop"`) excites the loop's stable modes. The run prints tr_total
against Delta T_equiv, the slope, W at 2 and 2.5 ns, and where a buffered side's output
first crosses (the loop node decides each run's side).

Row window_deep (`python -m foldscan bench --skew --deep` under signoff, `foldscan/latch/deep.py`)
restarts every side with a window at the least characterised load on signoff's netlist and
judges the anchored window against the restarted runs' at 2.5 ns after the clock, within
5 %. A restart judges a side only if each stage's ratio agreement lies within those 5 %,
and its runs reproduce the sweep's window within 5 % where the two overlap; otherwise the
row fails. `python -m foldscan.latch.deep --cell CELL --study STUDY` runs the same on
foldscan's own header, and both leave each side's `restart.json` under `deep/`, which the
report's slope plots mark. On dlxtp_1 at 0.5 fF the four sides lie within 3.56 % (three
stages, ratio agreements up to 0.18 %, the sweep matched within 0.6 ps). Each restart
kicks the state along the unstable mode by a nearly fixed few 1e-8 V, so the base state
of every stage must stay far from the separatrix: t_h lies `remaining` (6) tau before the
escape, and the next stage starts from the run at r = 1e-5. With t_h 9 tau out and each
stage 14 times nearer the separatrix than the one before, dfrtp_1's third stage missed
its ratio agreement by 19 % and 79 %. dfrtp_1's master misses the row: its anchored
window lies 5.58 % (D rise) and 13.73 % (D fall) over the restarted runs at 3.42 fF, and
it has no Liberty yet (`signoff/pending`). On foldscan_dlatch at 0.5 fF (five stages) the
anchored window lies 4.75 % over (D rise, left), 6.15 % under (D fall, right), 117.8 % over
(D rise, right) and 154.5 % over (D fall, left) the restarted one. The feedback transmission gate sits at Vds = 0 in hold, and the
loop grows 1.6 % faster where Q rises than where it falls (30.67 against 31.17 ps at
0.5 fF, the saddle runs fitted each on its own). A restart's Delta T scale spans that
change, so on this cell its answer depends on where it starts and it is no second
simulation (review rows DR18 and B7). So foldscan_dlatch's window past its deepest run is
left out of the Liberty (`signoff/pending`). These figures come from `python -m
foldscan.latch.deep` on the study of the commit that buffered D.

The dynamic latch (`decks/skewdyn.sp`, `foldscan/latch/dynamic.py`) has no window centre.
Its transfer deck (`decks/transfer.sp`) cuts the switch's input from D's buffer (`switch_in`
in `cells/cells.toml`) and drives it from the deck: the DC sweep gives the output
inverter's transfer from the switch node, and so V_TIL and V_TIH (the unity-gain points),
and an AC sweep into the switch gives its R_eff and the node's C_X for the RC estimate of
TC1 and TC2 (the same paper, equation 3), which the report prints as a figure only. That
estimate takes the switch's input as an ideal step, and leaves out the buffer's delay. The process bisects on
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

## The Liberty

    .venv/bin/python -m foldscan liberty --corner tt     # build/lib/tt/ (also run by make study)
    .venv/bin/python -m foldscan attrs build/lib/tt/foldscan_tt_025C_1v80.lib
    make libcheck                                        # OpenSTA and Yosys read every written file

`foldscan liberty` writes, from its own ngspice runs only:

- `build/lib/tt/foldscan_tt_025C_1v80.lib`: the five own cells;
- `build/lib/tt/foldscan_kit_tt_025C_1v80.lib`: the kit's dlxtp_1, from the kit's SPICE;
- `build/lib/tt/verilog/CELL.v`: each own cell's Verilog model (the committed `cells/*.v`
  are copies of these);
- `build/lib/tt/sample/foldscan_dlatch_tt_025C_1v80.lib`: the sample, one cell's library,
  which `liberty/` holds committed and signoff's rebuilt check compares with each build;
- `build/lib/tt/liberty.json`: each cell's errors, the wall time of each job, and the
  figures the report shows.

The header (units, 50 % delay and 20-80 % slew thresholds, the slew derate, nominal
conditions) and the index grids are read from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`
with liberty-parser, never typed in. The Schmitt triggers take the slew and load index
of the kit's inv_1, the latches those of dlxtp_1, and the setup, hold and min_pulse_width
index and the violation_delay_degrade_pct of dlxtp_1. The kit's driver waveform is a
straight ramp of full swing over the slew divided by 0.6, which is signoff's default, so
`[models] waveform` is not set.

`foldscan liberty` prints the median error of each of dlxtp_1's eight delay and
transition tables against the kit's. In the run of `make study` on commit ab1f6c8 with
the changes of the following commit, they were 23.2, 18.7, 12.4 and 15.0 % (D to Q:
cell_rise, cell_fall, rise_transition, fall_transition) and 25.4, 34.3, 12.4 and 15.1 %
(GATE to Q), and signoff's reference check gave 19.17 % over all 392 entries, against
its bound of 25 %.

The cells and what each holds:

| cell | pins and arcs |
|---|---|
| foldscan_schmitt6, foldscan_schmittadj | A to Y negative_unate; VB of the adjustable one an input with no arc, held at VPWR |
| foldscan_schmittloop | A to Y positive_unate |
| foldscan_dlatch | latch group; D to Q and GATE to Q (rising_edge); setup_falling and hold_falling of D and min_pulse_width of GATE, each over Q's load too |
| foldscan_dlatchdyn | as the static latch, with Q_N, and dont_use |
| sky130_fd_sc_hd__dlxtp_1 | the kit cell's pins and arcs |

Each arc's delay and transition tables are one ngspice process (`decks/nldm.sp`), which
alters the input's PWL source and the load between runs. Wherever the linear
interpolation between two grid points misses a run at their midpoint by more than half
of signoff's allowance (5 % or 2 ps), the midpoint joins the index (`study.toml
[liberty] between` and `passes`); the kit's grid gains points and never loses one. A
midpoint still off by more than the whole allowance after the last pass fails the cell.
Setup and hold (`decks/constraint.sp`) are bisections on the skew of D against GATE's
closing edge, to a pushout of the D to Q delay of the kit's 10 % for setup and to a glitch
on Q of 10 % of VDD over the far run's for hold, with Q loaded by the first load of
dlxtp_1's delay index (0.5 fF). min_pulse_width is the shortest GATE pulse that passes D in
both directions. Each table is one process; a search that reaches its fixed step count
without closing on the limit, or whose window does not straddle it, fails the cell.

foldscan_dlatch's Q is a loop node, so a heavier load on Q needs a longer setup and a wider
GATE pulse: at 10 ps slews, 725 ps and 738 ps at 160 fF against 30 ps and 44 ps at 0.5 fF
(bench dlatchqload below).
Its setup_falling, hold_falling and min_pulse_width tables therefore take Q's load as their
last axis (`related_output_pin : "Q"`, variable related_out_total_output_net_capacitance),
which OpenSTA reads at the load on Q, so that they hold at every Q load from 0.5 fF to the
max_capacitance. The axis holds the nine loads of `[liberty.constraint] q_loads`, from
0.5 fF to the max_capacitance of 160.227 fF, each load's tables one process a table. Setup
and hold bend sharply with the load above 20 fF. The nine loads were chosen from a run by
hand of the tables' own searches at all nine slew pairs and 27 loads a factor of 1.25 apart,
between which the nine leave no table under the searches by more than 3 %. A run leaves
10 ps a fF of Q's load more after its later edge, and its step limits grow with the load
(18 ps at 160 fF, where 2 ps moved no entry by 1 ps).

Bench dlatchqload (`python -m foldscan.liberty.qload`) runs the same searches at 2 ps step
limits with Q loaded by 0.5 fF, a kit inv_1 (2.302 fF to STA), 23.4, 52 and 145 fF and the
max_capacitance, at 10 ps and 0.5 ns GATE slews with a 10 ps D, and takes each table as
OpenSTA does at that load. Rows setup_qload_dlatch, hold_qload_dlatch and
pulse_qload_dlatch hold how far a table grants less than the latch needs within 5 % or
2 ps, and a table above the runs is on the safe side. In `signoff run` on the build of the
commit that buffered D, the three were 1.38, 0.89 and 0.74 %, and the tables lay up to
20.5 % (setup), 1.8 % (hold) and 6.5 % (pulse width) above the runs on the safe side, at
23.4 fF, between the axis's loads of 8.95 and 33.9 fF.

A search takes its first 11 halvings (`[liberty.constraint] coarse_steps`) with runs of a
10 ps step limit and the last 5 at the full 2 ps, on the midpoints that a bisection of the
whole window would take, so its value is that bisection's. Where the limit lies outside
the coarse bracket, the bracket moves a width toward it up to 3 times before the search
falls back to the whole window. The setup searches of one D slew share their far run.

Input pin capacitance, the leakage of every state (for dlxtp_1 the kit's own `when`
strings) and the internal power (`decks/power.sp`) are jobs of their own: one for a
cell's pin capacitance, one for its leakage states, one for each output's internal power
table from each related pin, and one for each input's own table. Each power job keeps
the supply energy of its windows, and the leakage of the state each window leaves is
taken out once all of the cell's jobs have ended. The capacitance and internal power runs
limit their step to a twentieth of the measured slew but no less than 20 ps, and the
leakage transients of a dynamic latch's closed states to 1 ps. The output power tables
run first, then the delay and constraint tables, and the short power jobs last, so that
two workers end together. You can read each job's time in `liberty.json` and in the
report's Liberty run time table.

An input's rise and fall capacitance are each the geometric mean over the cell's states of
the least and greatest charge that an edge takes between the library's slew thresholds (20
and 80 % of VDD), over the swing between them. The charge a gate takes after the upper
threshold, its Miller share while the next node ends its swing, is left out: over the whole
swing, foldscan_dlatch's D took 1.91 fF, and a kit inv_1 took 34.81 ps into that against
32.47 ps into D (D falling), where the slew thresholds' 1.74 fF gives 33.34 ps. The
capacitance runs step at a twentieth of their 50 ps slew.

Both own latches buffer D with two inverters ahead of the input transmission gate, so D
loads its driver alike whether GATE is high or low. `python -m foldscan.liberty.dpin --cell
CELL --lib LIB` (benches dlatchdpin and dlatchdyndpin) drives D from a kit inv_1 with a
100 ps input ramp and Q at 0.5 fF, and compares its delay into D in each GATE state with its
delay into the written capacitance (row dpin_delay, 5 % or 2 ps), and the least lead of its
input over GATE's closing at which the latch takes D with the inverter's delay into that
capacitance plus setup_falling at the slew it gives (row dpin_path, 10 %). In `signoff run`
on the build of the commit that buffered D, dpin_delay was 2.18 % on both latches (the D-fall
delay above) and dpin_path 2.88 % (foldscan_dlatch) and 3.21 % (foldscan_dlatchdyn), the
Liberty on the optimistic side: it accepts foldscan_dlatch's input edge 167.56 ps before
GATE closes where the transistors need 172.54 ps (D rising).

Metastability goes in cell attributes declared with `define(NAME, cell, float)`, in the
library's time, capacitance and voltage units:

| cells | attributes |
|---|---|
| Schmitt triggers | metastability_load, metastability_tau_min, metastability_tau_max (expAC or expDC over the tested Vin), hysteresis_vl, hysteresis_vh |
| dlxtp_1 | per characterised load K: metastability_load_K, metastability_tau_K and metastability_tau_s_K (the hold loop model's), metastability_t0_K and metastability_settle_K (the window W(t) = T0 exp(-t / tau) holds within 1 % from that settling time on), metastability_window_K (the side fits' T0 exp(-tr0 / tau) at tr0) |
| foldscan_dlatch | per characterised load K: metastability_load_K and metastability_window_K; its window past the deepest run missed row window_deep, so its tau_K, tau_s_K, t0_K and settle_K are not written (study.toml [liberty] window_left_out, `signoff/pending`) |
| foldscan_dlatchdyn | metastability_load, metastability_tc1, metastability_tc2, metastability_t0 (A), metastability_tau, metastability_window (TC2 - TC1 + A exp(-tr0 / tau)) |

Each latch's T0 sums the sides whose output shows a window and averages the D
directions. A side whose buffered output never leaves its level over the sweep is not
counted, so dlxtp_1's D-fall window leaves out the side that keeps Q high
(`plan:latch:hidden_side` on `signoff/pending`). From the settling time where the
asymptote holds down to tr0, the window comes from the study file (`foldscan mtbf`),
because the slow pole bends it there: at 23.4 fF on dlxtp_1, tau_s is 2.8 ns.

`foldscan attrs` reads them back and prints liberty_attrs, the worst difference in % from
the study's files of the same build; signoff's row liberty_attrs bounds it at 1 %.

A cell whose jobs do not all pass is left out of the written files (never given a
default), `foldscan liberty` exits with 1, and `liberty.json` holds the error. A cell
left out stands on `signoff/pending` as NAME:liberty:CELL/CORNER/present with its
measured error.

## Synchroniser

`synth/sync2.v` is a two-stage synchroniser built from four foldscan_dlatch cells. Each
stage is a master latch, transparent while CLK_N is high, followed by a slave latch,
transparent while CLK is high. CLK and CLK_N are both ports, so the design contains no
inverter, and you must drive CLK_N as the complement of CLK.

| port | direction | function |
|---|---|---|
| D | input | asynchronous data |
| CLK | input | clock of the slave latches, which are transparent while it is high |
| CLK_N | input | complement of CLK, clock of the master latches |
| Q | output | synchronised data, the second slave latch's Q |

| instance | enable | D from |
|---|---|---|
| stage1_master_latch | CLK_N | D |
| stage1_slave_latch | CLK | stage1_master_latch |
| stage2_master_latch | CLK_N | stage1_slave_latch |
| stage2_slave_latch | CLK | stage2_master_latch |

You map and time it after `make study` (or with any written library in `build/lib/`):

    make synth      # Yosys maps synth/sync2.v onto foldscan_dlatch -> build/synth/sync2.v
    make synth-kit  # the same onto the kit's dlxtp_1 -> build/synth/sync2_kit.v
    make sta        # OpenSTA times build/synth/sync2.v at 5 ns and 1 ns -> build/sta/
    make paths      # both netlists' paths in OpenSTA and ngspice -> build/sta/paths_*/
    make synth LIB=path/to/library.lib

The latches are instances of Yosys's own `$_DLATCH_P_` cell, read with `read_verilog
-icells`, because Yosys warns "Latch inferred" on every latch written as `always @*` or
`always_latch`. A simulator therefore needs Yosys's `simcells.v` to read the source.
`dfflibmap` maps the four cells onto foldscan_dlatch, and foldscan_dlatchdyn is never
chosen because it is `dont_use`. `abc` is not run. Nothing combinational remains after
`dfflibmap`, and `abc` could take a Schmitt trigger for a clock inverter. `synth/check.py`
fails the target on any warning or error in the Yosys log, and on a `stat` or a netlist
holding anything other than exactly four foldscan_dlatch, which covers an unmapped `$_`
cell.

`sta/sync2.tcl` reads every Liberty under `build/lib/`, links the mapped netlist, and
reads `sta/sync2.sdc` once for each period, with the Tcl variable `period` in ns:

| constraint | value |
|---|---|
| CLK | rises at 0, falls at T/2 |
| CLK_N | rises at T/2, falls at T |
| clock transition | 50 ps on both clocks |
| D | input delay 0.2 ns after CLK rises, transition 0.1 ns |
| Q | load 1.5 fF, output delay 0 after CLK rises |

For each period it writes the max and min path to every latch
(`build/sta/sync2_5ns.rpt`, `build/sta/sync2_1ns.rpt`) and the SDF, at six digits. The SDF
is read back, every delay arc must be annotated, and every endpoint's slack, reported at six
digits, must stay within 3e-6 ns of its value before (`sta/slacks.tcl`,
`tests/integration/test_slacks.py`): an SDF delay rounds by 5e-7 ns and a reported slack by
as much. Compared as four-digit text through a four-digit SDF, one slack once moved by its
last digit.
Any warning or error printed by any command makes the script exit with 1.

The latch-to-latch paths are timed with OpenSTA's time borrowing, and the output delay of
0 on Q times the second slave latch into its load. Neither the resolution time of a
metastable latch nor the metastability attributes enter the timing, and the MTBF comes
from `foldscan mtbf`.

`make paths` (`foldscan/paths.py`, `sta/paths.tcl`, `decks/sync2.sp`, study.toml [paths])
compares each timed path with one ngspice run of the mapped netlist at 1 GHz. OpenSTA
writes the worst path to every latch D pin and to Q, rising and falling, as JSON. The
deck instantiates the cell's transistor netlist for each latch, ramps CLK, CLK_N and D by
the kit's driver waveform at the SDC's transitions with each clock edge's 50 % point on the
SDC's grid, loads Q with the SDC's load, and starts every latch low. D rises in cycle 2 and
falls in cycle 6, a quarter period after CLK rises, while every master latch is closed, so
each latch opens once each way on settled data. In both tools a path's delay is the
endpoint's 50 % crossing less its launching latch's clock pin's 50 % crossing. Paths from
the input port have no cell delay and are not compared. A path that either tool lacks,
a path through a transparent latch, or an unparsed line fails the run.

foldscan_dlatch buffers its D, so a latch that opens does not share its storage node's
charge with the cell that drives D, and the GATE to Q table, characterised with D on an
ideal source, holds with a cell on D. In `make paths` on the build of the commit that
buffered D, the two tools agree within 0.64 % on every path: GATE to Q 109.6 ps (rise) and
81.8 ps (fall) in OpenSTA against 109.36 and 81.28 ps in ngspice, and 107.8 and 80.5 ps into
Q's load against 107.82 and 80.64 ps. Row sta_paths_sync2 of
`signoff/foldscan.toml` holds it within 10 % (bench sync2paths), and its fault
`double_gate_q` doubles foldscan_dlatch's GATE to Q in the copy's written Liberty.

The kit's dlxtp_1 buffers its D, and the same synchroniser mapped onto it
(`make synth-kit`) agrees within 0.90 % on every path in the same run: GATE to Q 207.4 ps
(rise) and 165.2 ps (fall) in OpenSTA against 205.6 to 206.1 ps and 164.8 ps in ngspice, and
208.9 and 167.1 ps into Q's load against 209.2 and 167.5 ps. Row sta_paths_sync2kit of
`signoff/kitcells.toml` holds it within 10 % (bench sync2kitpaths, on the kit's netlist), and
its fault `double_gate_q` doubles dlxtp_1's GATE to Q in the copy's written Liberty. Because
each delay counts from the launching clock pin, a doubled GATE to Q reads as double:
`tests/faults/double_gate_q.py` on a copy of the sample Liberty moves every path's error over
60 % (`tests/integration/test_paths.py`).

`tests/integration/test_synth.py` (marker `synth`) runs both targets in a temporary
folder on the committed sample in `liberty/`, so it needs no study.

## Sign-off benches

`make study` fits, and signoff's benches judge those fits on signoff's own model header
and netlist. Each [[bench]] of `signoff/foldscan.toml` and `signoff/kitcells.toml` runs

    python -m foldscan bench --cell CELL [--hold | --skew [--meas]] --study build/study/tt/FILE.json

which reads the study file that `make study` wrote and simulates only what its rows
compare against. The figures that compare the study's own methods with each other are
printed from the file as the study found them.

| bench | simulated under signoff | printed from the study file |
|---|---|---|
| schmitt6, schmittadj | direct runs at every unseen Vin and both loads, `.pz` at the middle Vin, the DC slope at every tested Vin, the known 2 fF at every `cint_vin` and both loads | expAC, expDC, the model's H(0), vm_spread, map_repel, cint_loads, a2_max, p |
| schmittloop | as above, the known 2 fF recovered through the model at 10 fF | as above, with loopgain_product |
| dlatchhold | the same four at the hold loop's one point | the same, for the hold loop |
| dlatchskew, dlxtp1skew | at each characterised load and D direction, the bisection for Tc and the check skews of both sides; foldscan_dlatch's whole 15 fF sweep in both directions | the side fits, floors, tr0 and tau_guess the checks are judged by; model_tau, load_moves, the load curves |
| dlatchmeas, dlxtp1meas | the bisection and the `.meas` run of the first load, in each D direction | - |
| dlatchqload | the setup, hold and pulse width searches at six Q loads (`python -m foldscan.liberty.qload`, which reads the written Liberty, not a study file) | - |
| dlatchdpin, dlatchdyndpin | a kit inv_1 into D in each GATE state and into the written capacitance, and the setup search from its input (`python -m foldscan.liberty.dpin`, on the written Liberty) | - |
| sync2paths, sync2kitpaths | OpenSTA's paths of the mapped synchroniser at 1 GHz, and one ngspice run of it (`python -m foldscan.paths`) | - |
| dlatchdynskew | the bisections for TC1 and TC2 and the region-3 check skews, with a `.meas` run in each D direction | A and tau of each direction; tc_agree |
| dfrtp1skew | the master's bisection and check skews, with a `.meas` run in each D direction of the first load | the master's fits; slave_tau |

Each check run of a skew bench is judged against the study's sweep of the same load and
direction, by the same function that judges the study's own check skews: the side's fit,
the limit of 100 times the floor, and tr0 and tau_guess for its region. The bench's Tc is
its own, found with the study's window and step count. A study file that lacks a sweep or
a value the judgement needs gives inf for the figure.

A study file must have been made on the netlist that signoff simulates. A skew bench
refuses one whose Tc (TC2 for the dynamic latch) at any load and direction it bisects
lies further from its own than the study's nearest fitted skew, the least Delta T that
the sweep's fits used (1e-21 to 3e-20 s on foldscan_dlatch), because a fitted point would then
change sides. The hold bench refuses a study whose V_M lies further than the study's own
`pz_op` (1 uV) from the operating point that its `.pz` run settles to from that V_M.

A bench fails with exit status 2 and a message naming the file when the study file is
missing, unreadable, of another cell or corner, or older than the one the Liberty of its
build was made from. `foldscan liberty` records the time stamp of every study file in
`build/lib/CORNER/liberty.json`, and every study file carries the time it was written. A
Schmitt trigger's bench also sweeps the cell's hysteresis and refuses, in the same way, a
study whose V_L or V_H lies more than half a hyst step from this netlist's, or a netlist
whose folds it can't find. A study file remade after the Liberty is taken, because a fault's build remakes it: each
[[fault]] whose patch changes the study's code builds `foldscan_schmitt6`'s study again
with `python -m foldscan study --cells foldscan_schmitt6 --files-only` (the study files
alone, exit 0 even where a step fails), so that its row fails on the patched figures. The
fault swap_thresholds needs no build, because the `--meas` bench takes tr with the patched
`skew.py` itself.

## Own model header

foldscan's header for a corner is that corner's section of
`libs.tech/combined/sky130.lib.spice` with its includes written out, keeping the
parameter files, the continuous fet models and the kit cells' special fets: loading
the whole section takes about 14 s a process on this machine and 0.2 s without the
resistor, capacitor, diode and RF models, which no cell here uses. Under a signoff
bench the decks use `$SIGNOFF_HEADER` (the whole section) and `$SIGNOFF_NETLIST`
instead.
