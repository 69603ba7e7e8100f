# Steps 1-2: run time per cell

Written from the runs named here; no command remakes this file.

One worker, whole process, `python -m foldscan study --cells foldscan_schmitt6 -j 1`
at commit 51b4525 (same step code as the report beside this file), three counted runs
after one warm-up on this session's 8-core machine: median 13.3 s wall and 14.9 s CPU
(range 13.3 to 13.4 s wall) for hyst, the 361 x 361 map, the refined windows, C_int
(8 transients) and map_repel (30 transients). The target of the issue was one minute
a cell on one core.

Model loads: one per ngspice process, five a cell (hyst, map, refine, cint, repel);
with foldscan's own header a load takes about 0.2 s. The wall time of each step per
cell, from the parallel run that made report.md, is in its "Run time" table.
