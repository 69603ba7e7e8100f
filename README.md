# foldscan

foldscan finds the metastable states and resolution constants of CMOS bistables on
sky130 with ngspice, compares the ways of finding them on the same decks, and (from
step 7 on) writes Liberty that OpenSTA and Yosys read. The plan is
`shared/architecture.md` beside this repository; what is built so far is steps 1 to 5
on the three Schmitt triggers (step 3 and the inversion on two of them) and the static
latch's storage loop in hold; everything else stands in `signoff/pending`.

## Set-up: the two commands

    make study    # the main job: steps 1-5 on the default cells at tt -> build/study/tt/*.json, build/report/
    make test     # the tests (pytest): unit tests and small ngspice runs

Both make a venv in `.venv` first (`python3.11 -m venv`, then `pip install -e .`).
`.ci/run` installs the rest (the apt packages make and python3-venv), runs both and then
`signoff run signoff/foldscan.toml` whole.

## Status

`signoff run signoff/foldscan.toml` ends SIGNOFF OPEN, not signed off: the rows
cint_known and cint_loads of foldscan_schmittloop fail and stand on `signoff/pending`
with their figures (a two-node loop that one output capacitance can't describe), and
the parts of the plan not built yet stand there too. `.ci/run` prints the list.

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

    cells/     the five own cells (.spice) and cells.toml: ports, sense, probes, bias
    decks/     SPICE deck templates, one per analysis (hyst.sp, dcmap.sp, release.sp, loopgain.sp, inversion.sp, newton.sp)
    foldscan/  kit.py      corners, model header, the kit's Liberty header
               cells.py    cells.toml
               ngspice.py  render a deck, run it in build/runs/CORNER/CELL/ANALYSIS/, read its raw files
               pool.py     N workers, fixed job order, progress bar
               measure.py  signs and the rising-pair rule, shared by the methods
               hyst.py     step 1: stable branches, V_L, V_H, the chord (DR7)
               map.py      step 2: I_out map, V_M^map in the refined window, map_repel
               cint.py     step 2: C_int(Vin) from released transients at two loads
               expfit.py   step 3: expAC, expDC, direct tau at the unseen Vin, tau(Vin) by PCHIP on ln tau
               loopgain.py step 4: A^2 with the loop broken at the feedback net, p from A^2
               inversion.py step 4: V_M under the controller I_L = p I_out, the DR6 settle rule
               newton.py   step 5: ngspice's op seeded on the chord, continuation along Vin
               storage.py  the static latch's storage loop in hold, through steps 2 to 5
               compare.py  the tau gates at the unseen Vin, vm_spread; the pending rows a run needs
               pending.py  reads signoff/pending; an accuracy gate never stands there
               study.py    the steps in order over the cells; cli.py the commands
               report.py   markdown and PNG maps
    study.toml grids, loads, tested Vin, the limits of each step
    signoff/   foldscan.toml (benches and rows), pending (the one list of what is open)
    reports/   committed short reports, each naming the run that made it
    tests/     unit/, integration/ (small ngspice runs), cases/, fixtures/, faults/

Every analysis is one ngspice process for one cell (a whole sweep or a list of
transients in `.control`), run as `ngspice -b` in its own folder with a `.spiceinit`
holding `set num_threads=1`. Any ngspice error, failed `.meas`, or raw file that is
missing, cut short or does not follow the deck's sweep is an error naming the deck.

`release.sp` is the one transient template: it holds the output at a start voltage for
the operating point (`.ic`, without `uic`, so every other node settles to it) and
releases it. C_int (`cint.sp` in the plan), map_repel, expAC (`exptran.sp`) and the
direct tau runs (`directtau.sp`) all use it: they differ only in where they start and
how long they run, which the Python side sets by step count from an estimate of tau.

## Own model header

foldscan's header for a corner is that corner's section of
`libs.tech/combined/sky130.lib.spice` with its includes written out, keeping the
parameter files, the continuous fet models and the kit cells' special fets: loading
the whole section takes about 14 s a process on this machine and 0.2 s without the
resistor, capacitor, diode and RF models, which no cell here uses. Under a signoff
bench the decks use `$SIGNOFF_HEADER` (the whole section) and `$SIGNOFF_NETLIST`
instead. In the CI run of commit a1c6165 (this session, `.ci/run` in a fresh clone) the
figures the three benches printed under signoff
(`build/signoff/foldscan/spec/*/tt/command.log`) equalled, to the six digits printed,
those that `foldscan.cli.bench_figures` computes from the same run's `make study` JSON.
