# foldscan study report

Run: `python -m foldscan study -j 3`, git commit f4cbfc5, 2026-12-19 20:35 UTC.

From build/study/tt/CELL.json, cells: foldscan_schmitt6, foldscan_schmittloop, foldscan_schmittadj.

## Run time

Wall time of each step in seconds; a step that was not run shows its error below.

| cell | hyst | map | refine | cint | repel | total | ngspice runs |
|---|---|---|---|---|---|---|---|
| foldscan_schmitt6 | 0.55 | 7.38 | 0.38 | 2.24 | 5.66 | 16.20 | 5 |
| foldscan_schmittloop | 0.55 | 7.00 | 0.35 | 1.93 | 5.82 | 15.64 | 5 |
| foldscan_schmittadj | 0.47 | 8.31 | 0.38 | 2.21 | 6.25 | 17.62 | 5 |

## foldscan_schmitt6 (tt)

![I_out map of foldscan_schmitt6](map_foldscan_schmitt6.png)

| figure | value |
|---|---|
| V_L | 0.6880 V |
| V_H | 1.0870 V |
| C_int | 2.225 fF |
| C_int at load 2 fF | 2.227 fF |
| C_int at load 10 fF | 2.224 fF |
| cint_loads (spread between loads) | 0.145 % |
| known capacitor recovered | 1.998 fF |
| cint_known (error of the recovered capacitor) | 0.0754 % |
| map_repel | 0 failing (Vin: none) |

V_M^map at each tested Vin, the refined bracket and the slope there:

| Vin [V] | V_M [V] | bracket lo [V] | bracket hi [V] | dI_out/dVout [uA/V] |
|---|---|---|---|---|
| 0.69 | 0.0762 | 0.0760 | 0.0765 | 2.77 |
| 0.695 | 0.1073 | 0.1070 | 0.1075 | 4.18 |
| 0.705 | 0.1614 | 0.1610 | 0.1615 | 5.83 |
| 0.72 | 0.2385 | 0.2385 | 0.2390 | 8.30 |
| 0.75 | 0.3896 | 0.3895 | 0.3900 | 13.91 |
| 0.8 | 0.6503 | 0.6500 | 0.6505 | 23.84 |
| 0.85 | 0.8641 | 0.8640 | 0.8645 | 43.22 |
| 0.9 | 1.0316 | 1.0315 | 1.0320 | 45.16 |
| 0.95 | 1.2029 | 1.2025 | 1.2030 | 33.48 |
| 1 | 1.3912 | 1.3910 | 1.3915 | 20.14 |
| 1.04 | 1.5479 | 1.5475 | 1.5480 | 11.96 |
| 1.06 | 1.6277 | 1.6275 | 1.6280 | 8.71 |
| 1.075 | 1.6892 | 1.6890 | 1.6895 | 6.33 |
| 1.08 | 1.7114 | 1.7110 | 1.7115 | 5.14 |
| 1.085 | 1.7382 | 1.7380 | 1.7385 | 2.92 |

Errors: none.

## foldscan_schmittloop (tt)

![I_out map of foldscan_schmittloop](map_foldscan_schmittloop.png)

| figure | value |
|---|---|
| V_L | 0.3460 V |
| V_H | 1.1650 V |
| C_int | 140.9 fF |
| C_int at load 2 fF | 126.7 fF |
| C_int at load 10 fF | 155.1 fF |
| cint_loads (spread between loads) | 20.2 % |
| known capacitor recovered | 8.14 fF |
| cint_known (error of the recovered capacitor) | 307 % |
| map_repel | 0 failing (Vin: none) |

V_M^map at each tested Vin, the refined bracket and the slope there:

| Vin [V] | V_M [V] | bracket lo [V] | bracket hi [V] | dI_out/dVout [uA/V] |
|---|---|---|---|---|
| 0.35 | 1.7472 | 1.7470 | 1.7475 | 755.76 |
| 0.355 | 1.7322 | 1.7320 | 1.7325 | 1119.80 |
| 0.365 | 1.7076 | 1.7075 | 1.7080 | 1640.73 |
| 0.38 | 1.6759 | 1.6755 | 1.6760 | 2238.66 |
| 0.42 | 1.6019 | 1.6015 | 1.6020 | 3332.82 |
| 0.5 | 1.4700 | 1.4700 | 1.4705 | 4509.01 |
| 0.6 | 1.3183 | 1.3180 | 1.3185 | 5659.50 |
| 0.7 | 1.1735 | 1.1730 | 1.1735 | 6825.71 |
| 0.8 | 1.0209 | 1.0205 | 1.0210 | 7689.50 |
| 0.9 | 0.8300 | 0.8295 | 0.8300 | 6633.15 |
| 1 | 0.5392 | 0.5390 | 0.5395 | 5092.30 |
| 1.1 | 0.2667 | 0.2665 | 0.2670 | 4389.40 |
| 1.13 | 0.1874 | 0.1870 | 0.1875 | 3640.26 |
| 1.15 | 0.1298 | 0.1295 | 0.1300 | 2525.11 |
| 1.16 | 0.0942 | 0.0940 | 0.0945 | 1506.40 |

Errors: none.

## foldscan_schmittadj (tt)

![I_out map of foldscan_schmittadj](map_foldscan_schmittadj.png)

| figure | value |
|---|---|
| V_L | 0.6880 V |
| V_H | 1.0460 V |
| C_int | 2.278 fF |
| C_int at load 2 fF | 2.276 fF |
| C_int at load 10 fF | 2.28 fF |
| cint_loads (spread between loads) | 0.178 % |
| known capacitor recovered | 2.001 fF |
| cint_known (error of the recovered capacitor) | 0.057 % |
| map_repel | 0 failing (Vin: none) |

V_M^map at each tested Vin, the refined bracket and the slope there:

| Vin [V] | V_M [V] | bracket lo [V] | bracket hi [V] | dI_out/dVout [uA/V] |
|---|---|---|---|---|
| 0.69 | 0.0762 | 0.0760 | 0.0765 | 2.77 |
| 0.695 | 0.1073 | 0.1070 | 0.1075 | 4.18 |
| 0.705 | 0.1614 | 0.1610 | 0.1615 | 5.83 |
| 0.72 | 0.2385 | 0.2385 | 0.2390 | 8.30 |
| 0.75 | 0.3896 | 0.3895 | 0.3900 | 13.91 |
| 0.8 | 0.6524 | 0.6520 | 0.6525 | 23.01 |
| 0.85 | 0.8865 | 0.8865 | 0.8870 | 39.77 |
| 0.9 | 1.0740 | 1.0735 | 1.0740 | 41.48 |
| 0.95 | 1.2714 | 1.2710 | 1.2715 | 29.51 |
| 1 | 1.4880 | 1.4875 | 1.4880 | 17.08 |
| 1.02 | 1.5805 | 1.5805 | 1.5810 | 12.37 |
| 1.03 | 1.6299 | 1.6295 | 1.6300 | 10.07 |
| 1.04 | 1.6845 | 1.6845 | 1.6850 | 7.05 |
| 1.045 | 1.7203 | 1.7200 | 1.7205 | 3.81 |

Errors: none.

