# foldscan study report

Run: `python -m foldscan study`, git commit 488010c, 2026-12-19 21:24 UTC.

From build/study/tt/CELL.json, cells: foldscan_schmitt6, foldscan_schmittloop, foldscan_schmittadj.

## Run time

Wall time of each step in seconds (expdc runs no ngspice and is not timed); a step that was not run shows its error or the reason it is left out below.

| cell | hyst | map | refine | cint | repel | loopgain | newton | expac | expdc | direct | inversion | total | ngspice runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| foldscan_schmitt6 | 0.67 | 7.58 | 0.61 | 13.39 | 9.37 | 0.68 | 3.40 | 12.93 | not timed | 13.18 | 1.89 | 63.71 | 10 |
| foldscan_schmittloop | 0.66 | 7.42 | 0.76 | 13.00 | 11.02 | 0.98 | 4.39 | left out | left out | left out | left out | 38.23 | 7 |
| foldscan_schmittadj | 0.63 | 8.48 | 0.67 | 14.85 | 9.77 | 0.73 | 3.31 | 14.59 | not timed | 14.18 | 1.99 | 69.20 | 10 |

## foldscan_schmitt6 (tt)

![I_out map of foldscan_schmitt6](map_foldscan_schmitt6.png)

| figure | value |
|---|---|
| V_L | 0.6880 V |
| V_H | 1.0870 V |
| cint_known (worst over Vin) | 0.308 % |
| cint_loads (worst over Vin) | 0.858 % |
| map_repel | 0 failing (Vin: none) |

C_int at each Vin where it is measured (C_int(Vin) is PCHIP through them):

| Vin [V] | C_int [fF] | at 2 fF [fF] | at 10 fF [fF] | cint_loads [%] | known recovered [fF] | cint_known [%] |
|---|---|---|---|---|---|---|
| 0.69 | 2.38 | 2.38 | 2.381 | 0.0604 | 2 | 0.0195 |
| 0.698 | 2.219 | 2.22 | 2.219 | 0.0281 | 2 | 0.00891 |
| 0.718 | 2.202 | 2.203 | 2.201 | 0.0803 | 2 | 0.0243 |
| 0.77 | 2.348 | 2.347 | 2.349 | 0.0524 | 2 | 0.0175 |
| 0.83 | 2.654 | 2.645 | 2.663 | 0.695 | 2.005 | 0.252 |
| 0.89 | 2.657 | 2.646 | 2.669 | 0.858 | 2.006 | 0.308 |
| 0.95 | 2.395 | 2.395 | 2.396 | 0.0512 | 2 | 0.0177 |
| 1.01 | 2.164 | 2.168 | 2.16 | 0.406 | 1.998 | 0.118 |
| 1.057 | 2.143 | 2.144 | 2.143 | 0.0476 | 2 | 0.0145 |
| 1.077 | 2.411 | 2.405 | 2.417 | 0.514 | 2.003 | 0.167 |
| 1.085 | 2.98 | 2.971 | 2.989 | 0.6 | 2.005 | 0.24 |

V_M^map at each tested Vin, the refined bracket and the slope there:

| Vin [V] | V_M [V] | bracket lo [V] | bracket hi [V] | dI_out/dVout [uA/V] |
|---|---|---|---|---|
| 0.69 | 0.0762 | 0.0760 | 0.0765 | 2.77 |
| 0.6915 | 0.0864 | 0.0860 | 0.0865 | 3.32 |
| 0.694 | 0.1015 | 0.1015 | 0.1020 | 3.99 |
| 0.698 | 0.1240 | 0.1235 | 0.1240 | 4.71 |
| 0.705 | 0.1614 | 0.1610 | 0.1615 | 5.83 |
| 0.718 | 0.2284 | 0.2280 | 0.2285 | 7.93 |
| 0.74 | 0.3393 | 0.3390 | 0.3395 | 11.95 |
| 0.77 | 0.4918 | 0.4915 | 0.4920 | 17.71 |
| 0.8 | 0.6503 | 0.6500 | 0.6505 | 23.85 |
| 0.83 | 0.7891 | 0.7890 | 0.7895 | 36.49 |
| 0.86 | 0.8989 | 0.8985 | 0.8990 | 45.20 |
| 0.89 | 0.9987 | 0.9985 | 0.9990 | 46.22 |
| 0.92 | 1.0982 | 1.0980 | 1.0985 | 41.50 |
| 0.95 | 1.2029 | 1.2025 | 1.2030 | 33.48 |
| 0.98 | 1.3144 | 1.3140 | 1.3145 | 25.14 |
| 1.01 | 1.4300 | 1.4300 | 1.4305 | 17.83 |
| 1.035 | 1.5282 | 1.5280 | 1.5285 | 12.81 |
| 1.057 | 1.6157 | 1.6155 | 1.6160 | 9.15 |
| 1.07 | 1.6683 | 1.6680 | 1.6685 | 7.22 |
| 1.077 | 1.6979 | 1.6975 | 1.6980 | 5.93 |
| 1.081 | 1.7161 | 1.7160 | 1.7165 | 4.79 |
| 1.0835 | 1.7291 | 1.7290 | 1.7295 | 3.76 |
| 1.085 | 1.7382 | 1.7380 | 1.7385 | 2.92 |

### foldscan_schmitt6: step 3, tau and V_M (expAC, expDC, direct)

![tau of foldscan_schmitt6](tau_foldscan_schmitt6.png)

Points that failed (not drawn): expac 2f: 0, expac 10f: 0, expdc 2f: 0, expdc 10f: 0, direct 2f: 0, direct 10f: 0.

![tau errors of foldscan_schmitt6 at the unseen Vin](tauerr_foldscan_schmitt6.png)

The tau gates and their misses are in the proof section below.

![V_M of expAC and expDC against V_M^map, foldscan_schmitt6](vm_foldscan_schmitt6.png)

### foldscan_schmitt6: step 4, loop gain and inversion

![A^2 of foldscan_schmitt6 along the line](loopgain_foldscan_schmitt6.png)

A^2 max = 9.966 (Vin 1.01 V); p from it = 1.026429; the printed '+' form of equation 7 gives 38.84 at the same A^2. The report uses p = 2A^2(1 - sqrt(1 - 1/A^2)) because it reproduces the paper's worked value: p(700) = 1.000357, where the printed form gives 2799.

The loop closes at V_M: |V(out) - V_M| at Vfb = V_M is at most 3.51 uV over the Vin.

foldscan_schmitt6 has no loop node: equation 7 of the paper is derived for the inverter loop; A^2 is still measured and used for this cell.

![V_M^inv - V_M^map of foldscan_schmitt6](inversion_foldscan_schmitt6.png)

Inversion at each tested Vin (p = 1.026429):

| Vin [V] | V_M^inv [V] | V_M^inv - V_M^map [mV] | settled | remaining [mV] | rate [1/us] | predicted rate [1/us] | t_run [ns] |
|---|---|---|---|---|---|---|---|
| 0.69 | 0.0758 | -0.388 | yes | 0.389 | 7.102 | 7.351 | 698.2 |
| 0.6915 | 0.0860 | -0.321 | yes | 0.323 | 8.66 | 8.844 | 592.8 |
| 0.694 | 0.1012 | -0.286 | yes | 0.286 | 10.41 | 10.6 | 505.7 |
| 0.698 | 0.1237 | -0.258 | yes | 0.260 | 12.42 | 12.52 | 437.9 |
| 0.705 | 0.1611 | -0.258 | yes | 0.259 | 15.38 | 15.52 | 362.8 |
| 0.718 | 0.2281 | -0.262 | yes | 0.264 | 20.92 | 21.08 | 275.9 |
| 0.74 | 0.3390 | -0.263 | yes | 0.265 | 31.56 | 31.73 | 190.3 |
| 0.77 | 0.4916 | -0.252 | yes | 0.253 | 46.93 | 47.11 | 133.6 |
| 0.8 | 0.6500 | -0.255 | yes | 0.256 | 63.25 | 63.69 | 102.7 |
| 0.83 | 0.7888 | -0.250 | yes | 0.250 | 96.9 | 97.1 | 68.0 |
| 0.86 | 0.8987 | -0.191 | yes | 0.192 | 120.3 | 119.8 | 53.8 |
| 0.89 | 0.9986 | -0.169 | yes | 0.170 | 123.2 | 122.9 | 50.0 |
| 0.92 | 1.0980 | -0.162 | yes | 0.163 | 110.7 | 110.4 | 51.6 |
| 0.95 | 1.2027 | -0.167 | yes | 0.166 | 89.29 | 88.98 | 56.9 |
| 0.98 | 1.3142 | -0.176 | yes | 0.177 | 67.07 | 66.82 | 60.5 |
| 1.01 | 1.4302 | 0.187 | yes | 0.189 | 47.19 | 47.42 | 65.4 |
| 1.035 | 1.5284 | 0.204 | yes | 0.204 | 33.8 | 34.1 | 128.1 |
| 1.057 | 1.6159 | 0.219 | yes | 0.220 | 24.12 | 24.33 | 197.6 |
| 1.07 | 1.6686 | 0.237 | yes | 0.239 | 18.91 | 19.18 | 258.6 |
| 1.077 | 1.6981 | 0.257 | yes | 0.258 | 15.47 | 15.71 | 317.8 |
| 1.081 | 1.7164 | 0.285 | yes | 0.288 | 12.48 | 12.75 | 389.0 |
| 1.0835 | 1.7294 | 0.322 | yes | 0.324 | 9.729 | 10.03 | 486.2 |
| 1.085 | 1.7385 | 0.372 | yes | 0.375 | 7.403 | 7.781 | 612.2 |

Unsettled runs: none.

Settle times (t_run, each run sized to settle from its seed): 50.0 ns (Vin 0.89 V) to 698.2 ns (Vin 0.69 V), 23 runs.

### foldscan_schmitt6: step 5, Newton

V_M^newton (ngspice op, one continuation along Vin) against V_M^map at each tested and unseen Vin:

| Vin [V] | Vin | V_M^newton [V] | V_M^map - V_M^newton [uV] | fell / reseeded |
|---|---|---|---|---|
| 0.69 | tested | 0.076232 | -0.99 | - |
| 0.6907 | unseen | 0.081110 | -0.57 | - |
| 0.6915 | tested | 0.086358 | -0.58 | - |
| 0.6927 | unseen | 0.093807 | -0.58 | - |
| 0.694 | tested | 0.101513 | -0.05 | - |
| 0.696 | unseen | 0.112919 | -0.26 | - |
| 0.698 | tested | 0.123986 | -0.05 | - |
| 0.7015 | unseen | 0.142873 | -0.30 | - |
| 0.705 | tested | 0.161377 | -0.28 | - |
| 0.7115 | unseen | 0.195126 | -0.26 | - |
| 0.718 | tested | 0.228370 | -0.25 | - |
| 0.729 | unseen | 0.283980 | -0.04 | - |
| 0.74 | tested | 0.339259 | -0.26 | - |
| 0.755 | unseen | 0.414907 | -0.38 | - |
| 0.77 | tested | 0.491810 | -0.16 | - |
| 0.785 | unseen | 0.570717 | -0.13 | - |
| 0.8 | tested | 0.650289 | -0.13 | - |
| 0.815 | unseen | 0.724469 | -0.06 | - |
| 0.83 | tested | 0.789059 | -0.16 | - |
| 0.845 | unseen | 0.846187 | 0.01 | - |
| 0.86 | tested | 0.898923 | 0.02 | - |
| 0.875 | unseen | 0.949329 | -0.12 | - |
| 0.89 | tested | 0.998736 | 0.08 | - |
| 0.905 | unseen | 1.048103 | 0.08 | - |
| 0.92 | tested | 1.098196 | 0.15 | - |
| 0.935 | unseen | 1.149647 | 0.16 | - |
| 0.95 | tested | 1.202866 | 0.18 | - |
| 0.965 | unseen | 1.257888 | 0.18 | - |
| 0.98 | tested | 1.314373 | 0.22 | - |
| 0.995 | unseen | 1.371869 | 0.25 | - |
| 1.01 | tested | 1.430050 | 0.13 | - |
| 1.0225 | unseen | 1.478938 | 0.17 | - |
| 1.035 | tested | 1.528156 | 0.37 | - |
| 1.046 | unseen | 1.571750 | 0.46 | - |
| 1.057 | tested | 1.615664 | 0.43 | - |
| 1.0635 | unseen | 1.641838 | 0.87 | - |
| 1.07 | tested | 1.668340 | 0.48 | - |
| 1.0735 | unseen | 1.682889 | 0.41 | - |
| 1.077 | tested | 1.697861 | 0.55 | - |
| 1.079 | unseen | 1.706769 | 0.76 | - |
| 1.081 | tested | 1.716135 | 0.71 | - |
| 1.0822 | unseen | 1.722107 | 0.68 | - |
| 1.0835 | tested | 1.729056 | 0.47 | - |
| 1.0842 | unseen | 1.733109 | 0.90 | - |
| 1.085 | tested | 1.738157 | 1.33 | - |

Fall-offs: none.

### foldscan_schmitt6: proof, the methods against each other

![V_M differences between the methods, foldscan_schmitt6](proof_foldscan_schmitt6.png)

The histograms in numbers (tested Vin; V_M of the map, inversion and Newton as compare.vm_values gives them):

| difference | Vin compared | Vin without a value | min [mV] | median [mV] | max [mV] |
|---|---|---|---|---|---|
| V_M^map - V_M^newton | 23 | 0 | -0.0010 | 0.0001 | 0.0013 |
| V_M^inv - V_M^newton | 23 | 0 | -0.3890 | -0.1761 | 0.3729 |
| V_M^map - V_M^inv | 23 | 0 | -0.3716 | 0.1763 | 0.3880 |
| V_M^expAC - V_M^newton, 2fF | 23 | 0 | -0.0425 | 0.0058 | 0.0650 |
| V_M^expAC - V_M^newton, 10fF | 23 | 0 | -0.0418 | 0.0065 | 0.0591 |
| V_M^expDC - V_M^newton, 2fF | 23 | 0 | -0.0580 | -0.0081 | 0.0417 |
| V_M^expDC - V_M^newton, 10fF | 23 | 0 | -0.0580 | -0.0081 | 0.0417 |

vm_spread (compare.vm_spread, worst pairwise V_M difference over the tested Vin): 0.389 mV, limit 5 mV; methods compared: inversion, map, newton; points excused: none.

Tau gates (compare.gates): the error of each method's published tau(Vin) against the direct runs at the unseen Vin.

| figure | worst error [%] | limit [%] | unseen judged | unseen failed | unseen named, excused | tested named, left out | tested failed |
|---|---|---|---|---|---|---|---|
| tau_expac_2f | 1.00 | 5 | 22 | 0 | 0 | 0 | 0 |
| tau_expac_10f | 1.21 | 5 | 22 | 0 | 0 | 0 | 0 |
| tau_expdc_2f | 1.39 | 5 | 22 | 0 | 0 | 0 | 0 |
| tau_expdc_10f | 1.02 | 5 | 22 | 0 | 0 | 0 | 0 |

Points of foldscan_schmitt6 named on signoff/pending: 0 tau, 0 V_M.

Misses of foldscan_schmitt6: no misses.

Run time of each method per Vin point on our decks (a step runs its points in one ngspice process, Newton's re-seeds in a second) and its ratio to the map's, beside the same ratio in Table I of Efficient Metastability Characterization for Schmitt-Triggers (section IV-A; its 'static' is our Newton):

| method | wall time [s] | Vin points | per point [s] | / map | Table I (std) / map |
|---|---|---|---|---|---|
| map + refine | 8.20 | 45 tested and unseen | 0.182 | 1 | 1 |
| expAC | 12.93 | 23 tested | 0.562 | 3.09 | 1.69 |
| expDC | no ngspice run | 23 tested | - | - | 0.00659 |
| inversion | 1.89 | 23 tested, simulated | 0.082 | 0.452 | 2.9 |
| Newton | 3.40 | 45 tested and unseen | 0.076 | 0.415 | 0.00273 |
| direct | 13.18 | 22 unseen | 0.599 | 3.29 | - |

Table I's times are totals over its 282 metastable grid points, each method approaching V_M within 10 uV; the map's is 310.826 s. Our map is a coarse grid with a refined window per Vin (study.toml [map]), so the two maps do not do the same work.

Errors: none.

## foldscan_schmittloop (tt)

![I_out map of foldscan_schmittloop](map_foldscan_schmittloop.png)

| figure | value |
|---|---|
| V_L | 0.3460 V |
| V_H | 1.1650 V |
| cint_known (worst over Vin) | unbounded (a point failed) |
| cint_loads (worst over Vin) | unbounded (a point failed) |
| map_repel | 0 failing (Vin: none) |

C_int at each Vin where it is measured (C_int(Vin) is PCHIP through them):

| Vin [V] | C_int [fF] | at 2 fF [fF] | at 10 fF [fF] | cint_loads [%] | known recovered [fF] | cint_known [%] |
|---|---|---|---|---|---|---|
| 0.348 | error: the transient has 0 points in the C_int window; it needs 10 | - | - | - | - | - |
| 0.356 | error: the transient has 0 points in the C_int window; it needs 10 | - | - | - | - | - |
| 0.376 | error: the transient has 0 points in the C_int window; it needs 10 | - | - | - | - | - |
| 0.5 | error: the transient has 0 points in the C_int window; it needs 10 | - | - | - | - | - |
| 0.65 | 38.52 | 23.13 | 53.9 | 79.9 | 9.648 | 382 |
| 0.75 | error: the transient has 0 points in the C_int window; it needs 10 | - | - | - | - | - |
| 0.85 | 41.54 | 24.94 | 58.15 | 80 | 10.26 | 413 |
| 1 | 39.84 | 23.79 | 55.88 | 80.6 | 9.966 | 398 |
| 1.135 | 50.99 | 31.53 | 70.46 | 76.4 | 11.59 | 480 |
| 1.155 | 75.77 | 47.92 | 103.6 | 73.5 | 15.58 | 679 |
| 1.163 | error: the transient has 0 points in the C_int window; it needs 10 | - | - | - | - | - |

V_M^map at each tested Vin, the refined bracket and the slope there:

| Vin [V] | V_M [V] | bracket lo [V] | bracket hi [V] | dI_out/dVout [uA/V] |
|---|---|---|---|---|
| 0.348 | 1.7546 | 1.7545 | 1.7550 | 555.65 |
| 0.3495 | 1.7489 | 1.7485 | 1.7490 | 720.78 |
| 0.352 | 1.7408 | 1.7405 | 1.7410 | 920.45 |
| 0.356 | 1.7295 | 1.7290 | 1.7295 | 1195.61 |
| 0.363 | 1.7122 | 1.7120 | 1.7125 | 1552.91 |
| 0.376 | 1.6840 | 1.6835 | 1.6840 | 2102.84 |
| 0.4 | 1.6376 | 1.6375 | 1.6380 | 2834.06 |
| 0.45 | 1.5509 | 1.5505 | 1.5510 | 3880.21 |
| 0.5 | 1.4700 | 1.4700 | 1.4705 | 4509.02 |
| 0.55 | 1.3927 | 1.3925 | 1.3930 | 5088.51 |
| 0.6 | 1.3183 | 1.3180 | 1.3185 | 5659.50 |
| 0.65 | 1.2457 | 1.2455 | 1.2460 | 6232.06 |
| 0.7 | 1.1735 | 1.1730 | 1.1735 | 6825.71 |
| 0.75 | 1.0994 | 1.0990 | 1.0995 | 7351.53 |
| 0.8 | 1.0209 | 1.0205 | 1.0210 | 7689.50 |
| 0.85 | 0.9339 | 0.9335 | 0.9340 | 7589.18 |
| 0.9 | 0.8300 | 0.8295 | 0.8300 | 6633.15 |
| 0.95 | 0.6928 | 0.6925 | 0.6930 | 5254.10 |
| 1 | 0.5392 | 0.5390 | 0.5395 | 5092.30 |
| 1.05 | 0.3987 | 0.3985 | 0.3990 | 4969.55 |
| 1.1 | 0.2667 | 0.2665 | 0.2670 | 4389.40 |
| 1.135 | 0.1737 | 0.1735 | 0.1740 | 3442.73 |
| 1.148 | 0.1361 | 0.1360 | 0.1365 | 2691.92 |
| 1.155 | 0.1133 | 0.1130 | 0.1135 | 2080.11 |
| 1.159 | 0.0983 | 0.0980 | 0.0985 | 1630.54 |
| 1.1615 | 0.0875 | 0.0870 | 0.0875 | 1273.63 |
| 1.163 | 0.0798 | 0.0795 | 0.0800 | 1020.30 |

### foldscan_schmittloop: step 3, tau and V_M (expAC, expDC, direct)

- expac: left out: two-node loop: needs the two-node model (review case 2)
- expdc: left out: two-node loop: needs the two-node model (review case 2)
- direct: left out: two-node loop: needs the two-node model (review case 2)

### foldscan_schmittloop: step 4, loop gain and inversion

![A^2 of foldscan_schmittloop along the line](loopgain_foldscan_schmittloop.png)

A^2 max = 52.1 (Vin 0.8 V); p from it = 1.004845; the printed '+' form of equation 7 gives 207.4 at the same A^2. The report uses p = 2A^2(1 - sqrt(1 - 1/A^2)) because it reproduces the paper's worked value: p(700) = 1.000357, where the printed form gives 2799.

The loop closes at V_M: |V(out) - V_M| at Vfb = V_M is at most 13.3 uV over the Vin.

Inversion: left out: its runs are sized and judged by expAC's tau, left out for this cell

### foldscan_schmittloop: step 5, Newton

V_M^newton (ngspice op, one continuation along Vin) against V_M^map at each tested and unseen Vin:

| Vin [V] | Vin | V_M^newton [V] | V_M^map - V_M^newton [uV] | fell / reseeded |
|---|---|---|---|---|
| 0.348 | tested | 1.754562 | 1.00 | - |
| 0.3487 | unseen | 1.751805 | 1.94 | - |
| 0.3495 | tested | 1.748887 | 1.29 | - |
| 0.3507 | unseen | 1.744840 | 1.44 | - |
| 0.352 | tested | 1.740768 | 1.50 | - |
| 0.354 | unseen | 1.734945 | 0.52 | - |
| 0.356 | tested | 1.729499 | 0.01 | - |
| 0.3595 | unseen | 1.720589 | 0.64 | - |
| 0.363 | tested | 1.712230 | 0.98 | - |
| 0.3695 | unseen | 1.697677 | 0.79 | - |
| 0.376 | tested | 1.683984 | 0.10 | - |
| 0.388 | unseen | 1.660168 | 0.61 | - |
| 0.4 | tested | 1.637627 | 0.46 | - |
| 0.425 | unseen | 1.593212 | 0.49 | - |
| 0.45 | tested | 1.550929 | 0.20 | - |
| 0.475 | unseen | 1.509980 | 0.06 | - |
| 0.5 | tested | 1.470039 | 0.10 | - |
| 0.525 | unseen | 1.430976 | 0.06 | - |
| 0.55 | tested | 1.392713 | 0.31 | - |
| 0.575 | unseen | 1.355175 | 0.29 | - |
| 0.6 | tested | 1.318259 | 0.32 | - |
| 0.625 | unseen | 1.281828 | 0.29 | - |
| 0.65 | tested | 1.245700 | 0.31 | - |
| 0.675 | unseen | 1.209657 | 0.28 | - |
| 0.7 | tested | 1.173451 | 0.11 | - |
| 0.725 | unseen | 1.136808 | 0.30 | - |
| 0.75 | tested | 1.099420 | 0.17 | - |
| 0.775 | unseen | 1.060925 | 0.16 | - |
| 0.8 | tested | 1.020892 | 0.20 | - |
| 0.825 | unseen | 0.978786 | 0.28 | - |
| 0.85 | tested | 0.933860 | 0.21 | - |
| 0.875 | unseen | 0.884922 | 0.13 | - |
| 0.9 | tested | 0.829963 | 0.04 | - |
| 0.925 | unseen | 0.766205 | 0.11 | - |
| 0.95 | tested | 0.692796 | 0.10 | - |
| 0.975 | unseen | 0.614961 | 0.00 | - |
| 1 | tested | 0.539187 | 0.09 | - |
| 1.025 | unseen | 0.467323 | -0.03 | - |
| 1.05 | tested | 0.398680 | -0.11 | - |
| 1.075 | unseen | 0.332184 | 0.02 | - |
| 1.1 | tested | 0.266729 | 0.05 | - |
| 1.1175 | unseen | 0.220787 | -0.16 | - |
| 1.135 | tested | 0.173655 | -0.25 | - |
| 1.1415 | unseen | 0.155342 | -0.34 | - |
| 1.148 | tested | 0.136071 | -0.25 | - |
| 1.1515 | unseen | 0.125041 | -0.18 | - |
| 1.155 | tested | 0.113273 | -0.71 | - |
| 1.157 | unseen | 0.106060 | -0.34 | - |
| 1.159 | tested | 0.098320 | -0.85 | - |
| 1.1603 | unseen | 0.092886 | -0.72 | - |
| 1.1615 | tested | 0.087461 | -0.33 | - |
| 1.1623 | unseen | 0.083537 | -0.35 | - |
| 1.163 | tested | 0.079818 | -1.33 | - |

Fall-offs: none.

### foldscan_schmittloop: proof, the methods against each other

![V_M differences between the methods, foldscan_schmittloop](proof_foldscan_schmittloop.png)

The histograms in numbers (tested Vin; V_M of the map, inversion and Newton as compare.vm_values gives them):

| difference | Vin compared | Vin without a value | min [mV] | median [mV] | max [mV] |
|---|---|---|---|---|---|
| V_M^map - V_M^newton | 27 | 0 | -0.0013 | 0.0001 | 0.0015 |
| V_M^inv - V_M^newton | none: V_M^inv: left out: its runs are sized and judged by expAC's tau, left out for this cell | - | - | - | - |
| V_M^map - V_M^inv | none: V_M^inv: left out: its runs are sized and judged by expAC's tau, left out for this cell | - | - | - | - |
| V_M^expAC - V_M^newton | none: expAC: left out: two-node loop: needs the two-node model (review case 2) | - | - | - | - |
| V_M^expDC - V_M^newton | none: expDC: left out: two-node loop: needs the two-node model (review case 2) | - | - | - | - |

vm_spread (compare.vm_spread, worst pairwise V_M difference over the tested Vin): 0.001 mV, limit 5 mV; methods compared: map, newton; points excused: none.

Tau gates (compare.gates): the error of each method's published tau(Vin) against the direct runs at the unseen Vin.

| figure | worst error [%] | limit [%] | unseen judged | unseen failed | unseen named, excused | tested named, left out | tested failed |
|---|---|---|---|---|---|---|---|
| tau_expac | left out: two-node loop: needs the two-node model (review case 2) |
| tau_expdc | left out: two-node loop: needs the two-node model (review case 2) |

Points of foldscan_schmittloop named on signoff/pending: 0 tau, 0 V_M.

Misses of foldscan_schmittloop: no misses.

Run time of each method per Vin point on our decks (a step runs its points in one ngspice process, Newton's re-seeds in a second) and its ratio to the map's, beside the same ratio in Table I of Efficient Metastability Characterization for Schmitt-Triggers (section IV-A; its 'static' is our Newton):

| method | wall time [s] | Vin points | per point [s] | / map | Table I (loop) / map |
|---|---|---|---|---|---|
| map + refine | 8.18 | 53 tested and unseen | 0.154 | 1 | 1 |
| expAC | left out | - | - | - | 2.54 |
| expDC | left out | - | - | - | 0.0078 |
| inversion | left out | - | - | - | 4.88 |
| Newton | 4.39 | 53 tested and unseen | 0.083 | 0.537 | 0.00295 |
| direct | left out | - | - | - | - |

Table I's times are totals over its 378 metastable grid points, each method approaching V_M within 10 uV; the map's is 318.153 s. Our map is a coarse grid with a refined window per Vin (study.toml [map]), so the two maps do not do the same work.

Errors: none.

## foldscan_schmittadj (tt)

![I_out map of foldscan_schmittadj](map_foldscan_schmittadj.png)

| figure | value |
|---|---|
| V_L | 0.6880 V |
| V_H | 1.0460 V |
| cint_known (worst over Vin) | 0.293 % |
| cint_loads (worst over Vin) | 0.802 % |
| map_repel | 0 failing (Vin: none) |

C_int at each Vin where it is measured (C_int(Vin) is PCHIP through them):

| Vin [V] | C_int [fF] | at 2 fF [fF] | at 10 fF [fF] | cint_loads [%] | known recovered [fF] | cint_known [%] |
|---|---|---|---|---|---|---|
| 0.69 | 2.353 | 2.352 | 2.353 | 0.0634 | 2 | 0.0201 |
| 0.698 | 2.191 | 2.192 | 2.191 | 0.0284 | 2 | 0.00855 |
| 0.718 | 2.174 | 2.175 | 2.173 | 0.0804 | 2 | 0.0245 |
| 0.77 | 2.327 | 2.322 | 2.331 | 0.388 | 2.002 | 0.114 |
| 0.83 | 2.679 | 2.668 | 2.689 | 0.802 | 2.006 | 0.293 |
| 0.89 | 2.654 | 2.645 | 2.663 | 0.698 | 2.005 | 0.251 |
| 0.95 | 2.338 | 2.341 | 2.334 | 0.291 | 1.998 | 0.0909 |
| 1 | 2.193 | 2.196 | 2.19 | 0.265 | 1.998 | 0.0786 |
| 1.029 | 2.245 | 2.245 | 2.246 | 0.0153 | 2 | 0.00638 |
| 1.04 | 2.504 | 2.5 | 2.509 | 0.379 | 2.003 | 0.129 |
| 1.044 | 2.832 | 2.825 | 2.839 | 0.498 | 2.004 | 0.194 |

V_M^map at each tested Vin, the refined bracket and the slope there:

| Vin [V] | V_M [V] | bracket lo [V] | bracket hi [V] | dI_out/dVout [uA/V] |
|---|---|---|---|---|
| 0.69 | 0.0762 | 0.0760 | 0.0765 | 2.77 |
| 0.6915 | 0.0864 | 0.0860 | 0.0865 | 3.32 |
| 0.694 | 0.1015 | 0.1015 | 0.1020 | 3.99 |
| 0.698 | 0.1240 | 0.1235 | 0.1240 | 4.71 |
| 0.705 | 0.1614 | 0.1610 | 0.1615 | 5.83 |
| 0.718 | 0.2284 | 0.2280 | 0.2285 | 7.93 |
| 0.74 | 0.3393 | 0.3390 | 0.3395 | 11.95 |
| 0.77 | 0.4919 | 0.4915 | 0.4920 | 17.68 |
| 0.8 | 0.6524 | 0.6520 | 0.6525 | 23.01 |
| 0.83 | 0.8028 | 0.8025 | 0.8030 | 33.26 |
| 0.86 | 0.9253 | 0.9250 | 0.9255 | 41.82 |
| 0.89 | 1.0369 | 1.0365 | 1.0370 | 42.71 |
| 0.92 | 1.1502 | 1.1500 | 1.1505 | 37.32 |
| 0.95 | 1.2714 | 1.2710 | 1.2715 | 29.51 |
| 0.98 | 1.3995 | 1.3995 | 1.4000 | 21.84 |
| 1 | 1.4880 | 1.4875 | 1.4880 | 17.08 |
| 1.016 | 1.5615 | 1.5615 | 1.5620 | 13.28 |
| 1.029 | 1.6248 | 1.6245 | 1.6250 | 10.30 |
| 1.036 | 1.6616 | 1.6615 | 1.6620 | 8.43 |
| 1.04 | 1.6845 | 1.6845 | 1.6850 | 7.05 |
| 1.0425 | 1.7006 | 1.7005 | 1.7010 | 5.81 |
| 1.044 | 1.7117 | 1.7115 | 1.7120 | 4.75 |

### foldscan_schmittadj: step 3, tau and V_M (expAC, expDC, direct)

![tau of foldscan_schmittadj](tau_foldscan_schmittadj.png)

Points that failed (not drawn): expac 2f: 0, expac 10f: 0, expdc 2f: 0, expdc 10f: 0, direct 2f: 0, direct 10f: 0.

![tau errors of foldscan_schmittadj at the unseen Vin](tauerr_foldscan_schmittadj.png)

The tau gates and their misses are in the proof section below.

![V_M of expAC and expDC against V_M^map, foldscan_schmittadj](vm_foldscan_schmittadj.png)

### foldscan_schmittadj: step 4, loop gain and inversion

![A^2 of foldscan_schmittadj along the line](loopgain_foldscan_schmittadj.png)

A^2 max = 8.936 (Vin 0.98 V); p from it = 1.029662; the printed '+' form of equation 7 gives 34.71 at the same A^2. The report uses p = 2A^2(1 - sqrt(1 - 1/A^2)) because it reproduces the paper's worked value: p(700) = 1.000357, where the printed form gives 2799.

The loop closes at V_M: |V(out) - V_M| at Vfb = V_M is at most 2.63 uV over the Vin.

foldscan_schmittadj has no loop node: equation 7 of the paper is derived for the inverter loop; A^2 is still measured and used for this cell.

![V_M^inv - V_M^map of foldscan_schmittadj](inversion_foldscan_schmittadj.png)

Inversion at each tested Vin (p = 1.029662):

| Vin [V] | V_M^inv [V] | V_M^inv - V_M^map [mV] | settled | remaining [mV] | rate [1/us] | predicted rate [1/us] | t_run [ns] |
|---|---|---|---|---|---|---|---|
| 0.69 | 0.0759 | -0.373 | yes | 0.376 | 7.984 | 8.256 | 618.0 |
| 0.6915 | 0.0860 | -0.308 | yes | 0.309 | 9.738 | 9.932 | 522.9 |
| 0.694 | 0.1012 | -0.274 | yes | 0.275 | 11.7 | 11.9 | 443.9 |
| 0.698 | 0.1237 | -0.246 | yes | 0.247 | 13.96 | 14.06 | 381.9 |
| 0.705 | 0.1611 | -0.243 | yes | 0.245 | 17.27 | 17.42 | 313.2 |
| 0.718 | 0.2281 | -0.239 | yes | 0.241 | 23.52 | 23.67 | 234.6 |
| 0.74 | 0.3390 | -0.231 | yes | 0.233 | 35.48 | 35.64 | 158.6 |
| 0.77 | 0.4917 | -0.218 | yes | 0.219 | 52.68 | 52.79 | 109.8 |
| 0.8 | 0.6522 | -0.213 | yes | 0.214 | 68.59 | 68.76 | 87.7 |
| 0.83 | 0.8025 | -0.213 | yes | 0.215 | 99.21 | 99.34 | 61.5 |
| 0.86 | 0.9251 | -0.183 | yes | 0.185 | 125 | 124.4 | 46.6 |
| 0.89 | 1.0367 | -0.178 | yes | 0.178 | 127.9 | 127.6 | 39.2 |
| 0.92 | 1.1503 | 0.186 | yes | 0.186 | 111.3 | 111.6 | 26.8 |
| 0.95 | 1.2716 | 0.203 | yes | 0.205 | 87.65 | 88.13 | 56.6 |
| 0.98 | 1.3997 | 0.224 | yes | 0.226 | 64.95 | 65.22 | 83.7 |
| 1 | 1.4882 | 0.250 | yes | 0.250 | 50.5 | 50.97 | 110.4 |
| 1.016 | 1.5618 | 0.262 | yes | 0.263 | 39.41 | 39.73 | 143.4 |
| 1.029 | 1.6251 | 0.275 | yes | 0.278 | 30.41 | 30.73 | 184.9 |
| 1.036 | 1.6619 | 0.290 | yes | 0.293 | 24.93 | 25.2 | 223.2 |
| 1.04 | 1.6849 | 0.322 | yes | 0.324 | 20.76 | 21.02 | 264.0 |
| 1.0425 | 1.7010 | 0.387 | yes | 0.391 | 16.94 | 17.35 | 314.7 |
| 1.044 | 1.7122 | 0.485 | yes | 0.484 | 13.63 | 14.2 | 378.0 |

Unsettled runs: none.

Settle times (t_run, each run sized to settle from its seed): 26.8 ns (Vin 0.92 V) to 618.0 ns (Vin 0.69 V), 22 runs.

### foldscan_schmittadj: step 5, Newton

V_M^newton (ngspice op, one continuation along Vin) against V_M^map at each tested and unseen Vin:

| Vin [V] | Vin | V_M^newton [V] | V_M^map - V_M^newton [uV] | fell / reseeded |
|---|---|---|---|---|
| 0.69 | tested | 0.076232 | -0.97 | - |
| 0.6907 | unseen | 0.081110 | -0.57 | - |
| 0.6915 | tested | 0.086358 | -0.58 | - |
| 0.6927 | unseen | 0.093807 | -0.58 | - |
| 0.694 | tested | 0.101513 | -0.05 | - |
| 0.696 | unseen | 0.112919 | -0.26 | - |
| 0.698 | tested | 0.123986 | -0.05 | - |
| 0.7015 | unseen | 0.142873 | -0.30 | - |
| 0.705 | tested | 0.161377 | -0.28 | - |
| 0.7115 | unseen | 0.195126 | -0.26 | - |
| 0.718 | tested | 0.228370 | -0.25 | - |
| 0.729 | unseen | 0.283981 | -0.04 | - |
| 0.74 | tested | 0.339261 | -0.26 | - |
| 0.755 | unseen | 0.414918 | -0.38 | - |
| 0.77 | tested | 0.491877 | -0.12 | - |
| 0.785 | unseen | 0.571124 | -0.09 | - |
| 0.8 | tested | 0.652411 | 0.01 | - |
| 0.815 | unseen | 0.731413 | -0.07 | - |
| 0.83 | tested | 0.802758 | -0.15 | - |
| 0.845 | unseen | 0.866512 | -0.03 | - |
| 0.86 | tested | 0.925315 | 0.04 | - |
| 0.875 | unseen | 0.981522 | 0.00 | - |
| 0.89 | tested | 1.036883 | -0.02 | - |
| 0.905 | unseen | 1.092746 | 0.11 | - |
| 0.92 | tested | 1.150155 | 0.13 | - |
| 0.935 | unseen | 1.209726 | 0.18 | - |
| 0.95 | tested | 1.271434 | 0.10 | - |
| 0.965 | unseen | 1.334812 | 0.23 | - |
| 0.98 | tested | 1.399501 | 0.00 | - |
| 0.99 | unseen | 1.443363 | 0.24 | - |
| 1 | tested | 1.487954 | 0.11 | - |
| 1.008 | unseen | 1.524312 | 0.33 | - |
| 1.016 | tested | 1.561505 | 0.02 | - |
| 1.0225 | unseen | 1.592581 | 0.21 | - |
| 1.029 | tested | 1.624782 | 0.41 | - |
| 1.0325 | unseen | 1.642806 | 0.42 | - |
| 1.036 | tested | 1.661563 | 0.21 | - |
| 1.038 | unseen | 1.672771 | 0.51 | - |
| 1.04 | tested | 1.684536 | 0.16 | - |
| 1.0413 | unseen | 1.692634 | 0.52 | - |
| 1.0425 | tested | 1.700599 | 0.49 | - |
| 1.0433 | unseen | 1.706298 | 0.83 | - |
| 1.044 | tested | 1.711665 | 0.87 | - |

Fall-offs: none.

### foldscan_schmittadj: proof, the methods against each other

![V_M differences between the methods, foldscan_schmittadj](proof_foldscan_schmittadj.png)

The histograms in numbers (tested Vin; V_M of the map, inversion and Newton as compare.vm_values gives them):

| difference | Vin compared | Vin without a value | min [mV] | median [mV] | max [mV] |
|---|---|---|---|---|---|
| V_M^map - V_M^newton | 22 | 0 | -0.0010 | 0.0000 | 0.0009 |
| V_M^inv - V_M^newton | 22 | 0 | -0.3741 | -0.1807 | 0.4856 |
| V_M^map - V_M^inv | 22 | 0 | -0.4847 | 0.1807 | 0.3732 |
| V_M^expAC - V_M^newton, 2fF | 22 | 0 | -0.0424 | 0.0019 | 0.0649 |
| V_M^expAC - V_M^newton, 10fF | 22 | 0 | -0.0417 | 0.0024 | 0.0581 |
| V_M^expDC - V_M^newton, 2fF | 22 | 0 | -0.0504 | -0.0029 | 0.0417 |
| V_M^expDC - V_M^newton, 10fF | 22 | 0 | -0.0504 | -0.0029 | 0.0417 |

vm_spread (compare.vm_spread, worst pairwise V_M difference over the tested Vin): 0.486 mV, limit 5 mV; methods compared: inversion, map, newton; points excused: none.

Tau gates (compare.gates): the error of each method's published tau(Vin) against the direct runs at the unseen Vin.

| figure | worst error [%] | limit [%] | unseen judged | unseen failed | unseen named, excused | tested named, left out | tested failed |
|---|---|---|---|---|---|---|---|
| tau_expac_2f | 1.23 | 5 | 21 | 0 | 0 | 0 | 0 |
| tau_expac_10f | 1.52 | 5 | 21 | 0 | 0 | 0 | 0 |
| tau_expdc_2f | 1.13 | 5 | 21 | 0 | 0 | 0 | 0 |
| tau_expdc_10f | 1.33 | 5 | 21 | 0 | 0 | 0 | 0 |

Points of foldscan_schmittadj named on signoff/pending: 0 tau, 0 V_M.

Misses of foldscan_schmittadj: no misses.

Run time of each method per Vin point on our decks (a step runs its points in one ngspice process, Newton's re-seeds in a second) and its ratio to the map's, beside the same ratio in Table I of Efficient Metastability Characterization for Schmitt-Triggers (section IV-A; its 'static' is our Newton):

| method | wall time [s] | Vin points | per point [s] | / map | Table I (adjust) / map |
|---|---|---|---|---|---|
| map + refine | 9.15 | 43 tested and unseen | 0.213 | 1 | 1 |
| expAC | 14.59 | 22 tested | 0.663 | 3.11 | 0.643 |
| expDC | no ngspice run | 22 tested | - | - | 0.00361 |
| inversion | 1.99 | 22 tested, simulated | 0.091 | 0.426 | 1.23 |
| Newton | 3.31 | 43 tested and unseen | 0.077 | 0.362 | 0.00235 |
| direct | 14.18 | 21 unseen | 0.675 | 3.17 | - |

Table I's times are totals over its 125 metastable grid points, each method approaching V_M within 10 uV; the map's is 362.692 s. Our map is a coarse grid with a refined window per Vin (study.toml [map]), so the two maps do not do the same work.

Errors: none.

## foldscan_dlatch: storage loop in hold

From build/study/tt/foldscan_dlatch_hold.json: foldscan_dlatch at tt with GATE = 0, wall time 3.08 s.

| figure | value |
|---|---|
| stable roots | 0.0000 V and 1.8000 V |
| V_M^map | 0.881017 V |
| V_M^newton | 0.881017 V, V_M^map - V_M^newton = 0.08 uV |
| A^2 | 137.5 |
| product of the inverters' slopes | 137.5, 0.00224 % from A^2 (limit: no row) |
| C_int | failed: the transient has 0 points in the C_int window; it needs 10 |
| tau (expAC) | not measured: MeasureError: C_int of the hold loop: the transient has 0 points in the C_int window; it needs 10 |
| inversion | not run: MeasureError: C_int of the hold loop: the transient has 0 points in the C_int window; it needs 10 |

Misses in hold:
- the study stopped before the tau of the loop: MeasureError: C_int of the hold loop: the transient has 0 points in the C_int window; it needs 10

