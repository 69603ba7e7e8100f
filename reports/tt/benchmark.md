# Run time per cell, one core

Written from the runs named here; no command remakes this file.

Whole process, `python -m foldscan study --cells foldscan_schmitt6 -j 1` (one worker, so
one ngspice process at a time), on a machine of 8 cores, median of the counted
runs after one warm-up:

| commit | steps | runs counted | wall, median (range) | CPU, median |
|---|---|---|---|---|
| 51b4525 | 1-2: hyst, 361 x 361 map, refined windows, C_int at one Vin, map_repel | 3 | 13.3 s (13.3-13.4 s) | 14.9 s |
| 488010c | 1-5: the above with C_int at 11 Vin, expAC, expDC, direct tau at 22 unseen Vin, loop gain, inversion, Newton at 45 Vin | 2 | 56.7 s (56.4-57.0 s) | 58.1 s |

The issues' targets were one minute a cell for steps 1-2 and two minutes for step 3, on
one core. Model loads: one per ngspice process; with foldscan's own header a load takes
about 0.2 s, and the step table of report.md counts the processes per cell. Each step's
wall time per cell, and per Vin point beside the ratios of the paper's Table I, is in
report.md (its run: the line at its top).
