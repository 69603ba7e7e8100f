Second review of the plan: cases and what became of them
=========================================================

Cases filed against the plan (issue 7), each taken with the issue that builds steps 1
and 2. A case whose part is built was run at tt; a case whose part is not built yet has
its rule written here for that part and a row on ``signoff/pending`` (``review:N``).

1. Static latch tau and MTBF ignore the load
   The latch's output Q is a node of its storage loop (``cells/foldscan_dlatch.spice``:
   no output buffer), so its load slows resolution. Not built yet (step 6).
   Rule for step 6: the static latch's skew study runs over a stated load range;
   every tau and T0 is written with its load; ``foldscan mtbf`` takes ``--load`` and
   refuses a load outside the range. Pending: ``review:1:latch_load``.

2. One output capacitance cannot model the two-node loop cells
   Held. Runs: ``python -m foldscan study`` at tt in this session. With C_int fitted
   over the whole departure (2 mV out to half the way to the stable branch, at Vin
   0.8 V) the single-node fit gave ``foldscan_schmittloop`` C_int = 127 fF at a 2 fF
   load and 155 fF at 10 fF (20.2 % apart) and recovered an added 2 fF as 8.1 fF
   (307 % off). C_int is now fitted in the tau band at 11 Vin: at 5 of them the loads
   differ by 74 to 81 % and the 2 fF comes back 382 to 679 % off, and at the other 6 the
   runs, sized by the single-node estimate of tau, end before the output leaves the
   band. For the single-node ``foldscan_schmitt6`` and ``foldscan_schmittadj`` the two
   loads agree within 0.9 % and the 2 fF comes back within 0.4 % at every one of the 11
   Vin. A trial outside the project, with the loop node n forced as a second source
   (the map over Vout x Vn) and a two-column least squares per node, recovered the
   2 fF as 1.8 fF and put the two loads 16 % apart: closer, not within 5 %, because the
   forward inverter couples n and Y through a large, bias-dependent capacitance.
   The case stays as the rows ``cint_known_schmittloop`` and ``cint_loads_schmittloop``
   of ``signoff/foldscan.toml``, open on ``signoff/pending`` with those figures, and
   step 3 is left out for this cell (``plan:step3:schmittloop``). Rule for the two-node
   model: expDC of a loop cell takes its tau from a small-signal model with
   conductances and capacitances at the output and at the loop node, and its runs
   are sized from that tau; C_L + C_int stays for single-node cells. Status: still
   open, listed.

   The static latch's storage loop has the same fault, as the case says: in hold
   (``foldscan/storage.py``) its map and Newton agree and its loop gain is measured,
   but the single-node C_int fit fails there, so its tau and inversion wait for the
   same model (``plan:step5:dlatch_tau``).

   A finding on the way, for the single-node cells: C_int depends on the bias along
   the line (``foldscan_schmitt6``: 2.14 to 2.98 fF over the 11 Vin), so one C_int at
   one Vin put expDC up to 12.9 % from the direct runs at a 2 fF load. C_int is now
   measured at 11 Vin per cell and interpolated (``cint.CintCurve``).

3. One listed miss removes every method at that Vin from vm_spread
   Fixed (``foldscan/compare.py``). A pending row ``points:vm_METHOD:CELL/VIN`` (and
   ``points:tau_METHOD_LOAD:CELL/VIN`` for the tau gates) leaves out only that method's
   value at that Vin; the other methods are still compared there. The point stays left
   out only while its error stays within its recorded figure ('measured X mV') plus
   study.toml's repeat margin (0.5 mV or 0.5 percentage points); past that it is judged
   again and fails the row. Tests: ``tests/unit/test_vm_spread.py``,
   ``tests/unit/test_compare.py``.

4. No sign-off row holds tau or T0 of the two kit cells
   Not built yet (step 6). Rule: signoff/kitcells.toml gets skew benches for
   dlxtp_1 and dfrtp_1 with the tr_predict and tr_meas rows and limits of the own
   latches. Pending: ``review:4:kit_skew_rows``.

5. The latch MTBF equations give a flop only half its resolving time
   Not built yet (step 6, ``foldscan mtbf``). The figures check by hand: with
   T0 = 3.9576 ns, tau = 0.18392 ns, 200 MHz and data at one sixteenth,
   e^(2.0/0.18392) / (T0 f_c f_d) = 5.3 ms for a resolving time of 2.0 ns and
   4.3e3 s for 4.5 ns. Rule: for a flop the resolving time is the period less setup,
   with the master's tau while the clock is high and the slave's while it is low;
   one flop case is checked by hand. Pending: ``review:5:flop_mtbf``.
