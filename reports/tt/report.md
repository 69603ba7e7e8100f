# foldscan study report

Run: `python -m foldscan report -j 6`, git commit 14f2905, 2026-12-21 15:04 UTC.

From build/study/tt/CELL.json, cells: foldscan_schmitt6, foldscan_schmittloop, foldscan_schmittadj.

## Run time

Wall time of each step in seconds (expdc runs no ngspice and is not timed); a step that was not run shows its error or the reason it is left out below. The small-signal model is the admittance step, checked by pz and, on the multi-node loops, by known.

| cell | hyst | map | refine | repel | loopgain | newton | admittance | pz | known | cint | expac | direct | inversion | expdc | total | ngspice runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| foldscan_schmitt6 | 0.47 | 6.06 | 0.51 | 5.45 | 0.34 | 1.82 | 12.13 | 0.30 | - | 6.40 | 6.19 | 6.85 | 1.55 | not timed | 48.06 | 12 |
| foldscan_schmittloop | 0.46 | 6.19 | 0.51 | 7.35 | 0.46 | 1.87 | 12.00 | 0.32 | 0.63 | 5.47 | 7.93 | 8.57 | 1.72 | not timed | 53.49 | 13 |
| foldscan_schmittadj | 0.44 | 6.76 | 0.49 | 6.12 | 0.20 | 1.75 | 13.57 | 0.21 | - | 7.14 | 6.77 | 6.99 | 1.57 | not timed | 52.02 | 12 |

Step known runs on the multi-node loops only, so it shows - for the single-node cells.

The latch sweeps run in parallel, one ngspice process for each load and D direction, so their summed time is the work done rather than the time the study took:

| latch | sweeps | failed | summed sweep time [s] | longest sweep [s] | hold model [s] |
|---|---|---|---|---|---|
| foldscan_dlatch | 14 | 0 | 753.7 | 63.2 | 3.21 |
| sky130_fd_sc_hd__dlxtp_1 | 4 | 0 | 202.7 | 53.6 | - |
| foldscan_dlatchdyn | 2 | 0 | 50.4 | 27.5 | - |
| sky130_fd_sc_hd__dfrtp_1 | 4 | 0 | 333.9 | 86.5 | 19.04 |

The latches' sweeps took 1340.8 s in all. A flop's sweeps are its master's and its slave's, and its model time is that of its slave loop's small-signal models.

## foldscan_schmitt6 (tt)

![I_out map of foldscan_schmitt6](map_foldscan_schmitt6.png)

| figure | value |
|---|---|
| V_L | 0.6880 V |
| V_H | 1.0870 V |
| cint_known (worst over Vin) | 0.308 % |
| cint_loads (worst over Vin) | 0.859 % |
| map_repel | 0 failing (Vin: none) |

C_int at each Vin where it is measured (C_int(Vin) is PCHIP through them):

| Vin [V] | C_int [fF] | at 2 fF [fF] | at 10 fF [fF] | cint_loads [%] | known recovered [fF] | cint_known [%] |
|---|---|---|---|---|---|---|
| 0.69 | 2.38 | 2.38 | 2.381 | 0.0613 | 2 | 0.0205 |
| 0.698 | 2.219 | 2.22 | 2.219 | 0.0285 | 2 | 0.00882 |
| 0.718 | 2.202 | 2.203 | 2.201 | 0.0806 | 2 | 0.0248 |
| 0.77 | 2.348 | 2.347 | 2.349 | 0.0523 | 2 | 0.0175 |
| 0.83 | 2.654 | 2.645 | 2.663 | 0.696 | 2.005 | 0.252 |
| 0.89 | 2.657 | 2.646 | 2.669 | 0.859 | 2.006 | 0.308 |
| 0.95 | 2.395 | 2.395 | 2.396 | 0.0512 | 2 | 0.0173 |
| 1.01 | 2.164 | 2.168 | 2.16 | 0.404 | 1.998 | 0.117 |
| 1.057 | 2.143 | 2.144 | 2.143 | 0.0478 | 2 | 0.0144 |
| 1.077 | 2.411 | 2.405 | 2.417 | 0.515 | 2.003 | 0.165 |
| 1.085 | 2.98 | 2.971 | 2.989 | 0.599 | 2.005 | 0.242 |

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

Inversion at each tested Vin with p = 1.026429 and C_L = 10 fF (study.toml). The predicted rate is that of the model's slowest root of (1 - p) N(s) - s C_L D(s).

| Vin [V] | V_M^inv [V] | V_M^inv - V_M^map [mV] | settled | remaining [mV] | rate [1/us] | predicted rate [1/us] | t_run [ns] |
|---|---|---|---|---|---|---|---|
| 0.69 | 0.0762 | -0.053 | yes | 0.054 | 7.329 | 7.366 | 968.3 |
| 0.6915 | 0.0863 | -0.043 | yes | 0.044 | 8.828 | 8.856 | 817.8 |
| 0.694 | 0.1015 | -0.038 | yes | 0.038 | 10.55 | 10.57 | 696.3 |
| 0.698 | 0.1240 | -0.036 | yes | 0.036 | 12.54 | 12.56 | 595.7 |
| 0.705 | 0.1613 | -0.035 | yes | 0.035 | 15.5 | 15.52 | 491.6 |
| 0.718 | 0.2283 | -0.035 | yes | 0.036 | 21.07 | 21.1 | 370.4 |
| 0.74 | 0.3392 | -0.036 | yes | 0.036 | 31.74 | 31.78 | 253.0 |
| 0.77 | 0.4918 | -0.034 | yes | 0.034 | 47.09 | 47.12 | 176.0 |
| 0.8 | 0.6503 | -0.034 | yes | 0.034 | 63.42 | 63.46 | 134.6 |
| 0.83 | 0.7890 | -0.034 | yes | 0.034 | 97.11 | 97.14 | 88.6 |
| 0.86 | 0.8989 | -0.027 | yes | 0.027 | 120.3 | 120.3 | 70.2 |
| 0.89 | 0.9987 | -0.023 | yes | 0.023 | 123 | 123 | 66.2 |
| 0.92 | 1.0982 | -0.022 | yes | 0.022 | 110.5 | 110.5 | 69.7 |
| 0.95 | 1.2028 | -0.023 | yes | 0.022 | 89.01 | 88.97 | 79.4 |
| 0.98 | 1.3143 | -0.024 | yes | 0.024 | 66.79 | 66.76 | 90.5 |
| 1.01 | 1.4301 | 0.025 | yes | 0.026 | 47.46 | 47.51 | 107.4 |
| 1.035 | 1.5282 | 0.027 | yes | 0.028 | 34.04 | 34.08 | 186.9 |
| 1.057 | 1.6157 | 0.030 | yes | 0.030 | 24.33 | 24.36 | 279.4 |
| 1.07 | 1.6684 | 0.032 | yes | 0.032 | 19.12 | 19.16 | 363.4 |
| 1.077 | 1.6979 | 0.035 | yes | 0.035 | 15.69 | 15.73 | 444.7 |
| 1.081 | 1.7162 | 0.039 | yes | 0.040 | 12.75 | 12.79 | 544.0 |
| 1.0835 | 1.7291 | 0.045 | yes | 0.045 | 10.04 | 10.09 | 681.6 |
| 1.085 | 1.7382 | 0.051 | yes | 0.053 | 7.765 | 7.827 | 864.2 |

Unsettled runs: none.

Settle times (t_run, each run sized to settle from its seed): 66.2 ns (Vin 0.89 V) to 968.3 ns (Vin 0.69 V), 23 runs.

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

### foldscan_schmitt6: small-signal model at V_M^newton

![tau of the model against expAC and direct, foldscan_schmitt6](model_foldscan_schmitt6.png)

The output is held at V_M^newton and an AC sweep gives its admittance H(jw), fitted by N(s)/D(s) in a band from 1/100 to 100 times 1/tau. Each fit, of H and of every loop node's transfer from the output, must keep its worst relative residual in the band under 0.001 (study.toml [model] residual). The model's tau at a load C_L is 1/s of the positive root of N(s) - s C_L D(s), and a loop node's transfer is its voltage per volt at the output at s = 1/tau.

The model at each tested Vin:

| Vin [V] | order | worst residual | band [1/s] | H(0) [uA/V] | DC slope [uA/V] | H(0) error [%] | tau at 2 fF [ps] | tau at 10 fF [ps] | slowest stable root at 2 / 10 fF [1/s] |
|---|---|---|---|---|---|---|---|---|---|
| 0.69 | 3 | 0.00046 | 2.24e+06 to 6.32e+10 | 2.7695 | 2.76951 | -0.00021 | 1581 | 4470 | -1.4e+10 / -1.38e+10 |
| 0.6915 | 3 | 0.00075 | 2.7e+06 to 7.7e+10 | 3.33023 | 3.33025 | -0.00073 | 1298 | 3701 | -1.43e+10 / -1.42e+10 |
| 0.694 | 4 | 1.1e-08 | 3.24e+06 to 9.32e+10 | 3.9746 | 3.97459 | 0.00016 | 1073 | 3086 | -1.38e+10 / -1.37e+10 |
| 0.698 | 3 | 0.00015 | 3.87e+06 to 1.12e+11 | 4.72427 | 4.72422 | 0.0012 | 893.1 | 2586 | -8.49e+10 / -8.59e+10 |
| 0.705 | 4 | 7.4e-08 | 4.79e+06 to 1.39e+11 | 5.83727 | 5.83727 | 3.3e-05 | 718.6 | 2089 | -1.61e+10 / -1.61e+10 |
| 0.718 | 4 | 3.3e-07 | 6.51e+06 to 1.89e+11 | 7.93735 | 7.93735 | -3e-06 | 529.5 | 1537 | -1.98e+10 / -1.99e+10 |
| 0.74 | 4 | 1.6e-06 | 9.75e+06 to 2.81e+11 | 11.9515 | 11.9515 | -5.2e-06 | 355.9 | 1025 | -2.77e+10 / -2.79e+10 |
| 0.77 | 4 | 5.9e-06 | 1.43e+07 to 4.08e+11 | 17.717 | 17.7168 | 0.001 | 245.4 | 697 | -4.2e+10 / -4.23e+10 |
| 0.8 | 3 | 5.9e-05 | 1.91e+07 to 5.33e+11 | 23.8545 | 23.8543 | 0.00056 | 187.7 | 523.3 | -7.85e+10 / -7.69e+10 |
| 0.83 | 3 | 0.00042 | 2.88e+07 to 7.86e+11 | 36.4956 | 36.4967 | -0.0029 | 127.3 | 347 | -7.6e+10 / -7.33e+10 |
| 0.86 | 4 | 9.9e-05 | 3.56e+07 to 9.64e+11 | 45.2034 | 45.2034 | -0.00012 | 103.7 | 281.2 | -5.81e+10 / -5.69e+10 |
| 0.89 | 4 | 8.9e-05 | 3.65e+07 to 9.95e+11 | 46.219 | 46.219 | -9.1e-05 | 100.5 | 274.1 | -4.7e+10 / -4.62e+10 |
| 0.92 | 4 | 6.2e-05 | 3.31e+07 to 9.13e+11 | 41.5128 | 41.5128 | -7.5e-05 | 109.5 | 302.6 | -3.58e+10 / -3.55e+10 |
| 0.95 | 3 | 0.00044 | 2.7e+07 to 7.61e+11 | 33.4502 | 33.4501 | 0.00043 | 131.4 | 370.6 | -2.1e+11 / -2.09e+11 |
| 0.98 | 3 | 0.00032 | 2.05e+07 to 5.9e+11 | 25.1085 | 25.1083 | 0.00093 | 169.5 | 487.8 | -1.91e+10 / -1.92e+10 |
| 1.01 | 4 | 6.7e-07 | 1.47e+07 to 4.29e+11 | 17.8741 | 17.8741 | -1.2e-05 | 233.2 | 680.3 | -1.35e+10 / -1.36e+10 |
| 1.035 | 4 | 6.4e-08 | 1.06e+07 to 3.1e+11 | 12.8218 | 12.823 | -0.0091 | 322.1 | 945.7 | -1.01e+10 / -1.01e+10 |
| 1.057 | 3 | 0.00073 | 7.55e+06 to 2.21e+11 | 9.16539 | 9.1643 | 0.012 | 452.3 | 1325 | -1.71e+11 / -1.74e+11 |
| 1.07 | 4 | 9.9e-09 | 5.89e+06 to 1.7e+11 | 7.20486 | 7.20486 | -2.5e-05 | 588 | 1699 | -6.7e+09 / -6.67e+09 |
| 1.077 | 4 | 6.3e-09 | 4.76e+06 to 1.34e+11 | 5.9125 | 5.9125 | -1.3e-05 | 744.7 | 2100 | -6.42e+09 / -6.34e+09 |
| 1.081 | 3 | 0.00067 | 3.81e+06 to 1.04e+11 | 4.80645 | 4.81101 | -0.095 | 957.8 | 2626 | -6.55e+09 / -6.39e+09 |
| 1.0835 | 3 | 0.00034 | 2.95e+06 to 7.89e+10 | 3.78915 | 3.79297 | -0.1 | 1268 | 3384 | -6.81e+09 / -6.57e+09 |
| 1.085 | 3 | 0.00016 | 2.26e+06 to 5.91e+10 | 2.9379 | 2.94121 | -0.11 | 1692 | 4421 | -7.1e+09 / -6.8e+09 |

The model is fitted at the 22 unseen Vin too, where the direct runs are sized by its tau, and none of these fits failed. Over all 45 Vin the worst residual is 0.00099 and the worst H(0) error is 0.11 %.

Checks of the model (rows model_slope and model_pz of signoff/foldscan.toml):

| figure | at | reference | model | error [%] | limit [%] |
|---|---|---|---|---|---|
| model_slope | tested Vin, worst at 1.085 V | DC slope 2.94121 uA/V | H(0) 2.9379 uA/V | -0.11 | 1 |
| model_pz | Vin 0.89 V, 10 fF | .pz tau 274.1 ps | tau 274.1 ps | 0.00011 | 1 |

The .pz pole search gave up before it was complete (ngspice: "Pole-zero iteration limit reached; giving up after 416 trials"), so its list of stable poles may be short. The one positive pole is what is judged. Its slowest stable pole lies at -4.606e+10 1/s, and the model's at -4.615e+10 1/s.

On a single-node cell the output's capacitance near DC, -dH/ds at s = 0, is the C_int that the transients measure. The two at each Vin where C_int is measured:

| Vin [V] | -dH/ds(0) [fF] | C_int [fF] | ratio |
|---|---|---|---|
| 0.69 | 2.382 | 2.38 | 1.0007 |
| 0.698 | 2.218 | 2.219 | 0.9996 |
| 0.718 | 2.2 | 2.202 | 0.9991 |
| 0.77 | 2.349 | 2.348 | 1.0006 |
| 0.83 | 2.675 | 2.654 | 1.0077 |
| 0.89 | 2.684 | 2.657 | 1.0102 |
| 0.95 | 2.398 | 2.395 | 1.0012 |
| 1.01 | 2.155 | 2.164 | 0.9957 |
| 1.057 | 2.144 | 2.143 | 1.0004 |
| 1.077 | 2.423 | 2.411 | 1.0050 |
| 1.085 | 3 | 2.98 | 1.0068 |

### foldscan_schmitt6: proof, the methods against each other

![V_M differences between the methods, foldscan_schmitt6](proof_foldscan_schmitt6.png)

The histograms in numbers (tested Vin; V_M of the map, inversion and Newton as compare.vm_values gives them):

| difference | Vin compared | Vin without a value | min [mV] | median [mV] | max [mV] |
|---|---|---|---|---|---|
| V_M^map - V_M^newton | 23 | 0 | -0.0010 | 0.0001 | 0.0013 |
| V_M^inv - V_M^newton | 23 | 0 | -0.0535 | -0.0237 | 0.0523 |
| V_M^map - V_M^inv | 23 | 0 | -0.0510 | 0.0239 | 0.0525 |
| V_M^expAC - V_M^newton, 2fF | 23 | 0 | -0.0424 | 0.0057 | 0.0652 |
| V_M^expAC - V_M^newton, 10fF | 23 | 0 | -0.0419 | 0.0065 | 0.0589 |
| V_M^expDC - V_M^newton, 2fF | 23 | 0 | -0.0580 | -0.0081 | 0.0417 |
| V_M^expDC - V_M^newton, 10fF | 23 | 0 | -0.0580 | -0.0081 | 0.0417 |

vm_spread (compare.vm_spread, worst pairwise V_M difference over the tested Vin): 0.054 mV, limit 5 mV; methods compared: inversion, map, newton.

Tau gates (compare.gates): the error of each method's published tau(Vin) against the direct runs at the unseen Vin.

| figure | worst error [%] | limit [%] | unseen judged | unseen failed | tested failed |
|---|---|---|---|---|---|
| tau_expac_2f | 1.00 | 5 | 22 | 0 | 0 |
| tau_expac_10f | 1.21 | 5 | 22 | 0 | 0 |
| tau_expdc_2f | 1.39 | 5 | 22 | 0 | 0 |
| tau_expdc_10f | 1.02 | 5 | 22 | 0 | 0 |

Misses of foldscan_schmitt6: no misses.

Run time of each method per Vin point on our decks (a step runs its points in one ngspice process, Newton's re-seeds in a second) and its ratio to the map's, beside the same ratio in Table I of Efficient Metastability Characterization for Schmitt-Triggers (section IV-A; its 'static' is our Newton):

| method | wall time [s] | Vin points | per point [s] | / map | Table I (std) / map |
|---|---|---|---|---|---|
| map + refine | 6.57 | 45 tested and unseen | 0.146 | 1 | 1 |
| expAC | 6.19 | 23 tested | 0.269 | 1.84 | 1.69 |
| expDC | no ngspice run | 23 tested | - | - | 0.00659 |
| inversion | 1.55 | 23 tested, simulated | 0.067 | 0.462 | 2.9 |
| Newton | 1.82 | 45 tested and unseen | 0.040 | 0.276 | 0.00273 |
| small-signal model | 12.13 | 45 tested and unseen | 0.270 | 1.85 | - |
| direct | 6.85 | 22 unseen | 0.311 | 2.13 | - |

Table I's times are totals over its 282 metastable grid points, each method approaching V_M within 10 uV; the map's is 310.826 s. Our map is a coarse grid with a refined window per Vin (study.toml [map]), so the two maps do not do the same work.

Errors: none.

## foldscan_schmittloop (tt)

![I_out map of foldscan_schmittloop](map_foldscan_schmittloop.png)

| figure | value |
|---|---|
| V_L | 0.3460 V |
| V_H | 1.1650 V |
| cint_known (worst over Vin, a finding that does not apply to a multi-node loop) | 808 % |
| cint_loads (worst over Vin, a finding that does not apply to a multi-node loop) | 48.3 % |
| map_repel | 0 failing (Vin: none) |

C_int at each Vin where it is measured (a single-node figure, which this multi-node loop does not use):

| Vin [V] | C_int [fF] | at 2 fF [fF] | at 10 fF [fF] | cint_loads [%] | known recovered [fF] | cint_known [%] |
|---|---|---|---|---|---|---|
| 0.348 | 177.9 | 171.7 | 184.1 | 6.98 | 3.855 | 92.8 |
| 0.356 | 144.4 | 123.5 | 165.2 | 28.8 | 11.14 | 457 |
| 0.376 | 160.8 | 148.4 | 173.1 | 15.4 | 7.682 | 284 |
| 0.5 | 114.5 | 95.46 | 133.4 | 33.2 | 11.48 | 474 |
| 0.65 | 129 | 97.82 | 160.1 | 48.3 | 17.47 | 774 |
| 0.75 | 151.2 | 123.4 | 179.1 | 36.8 | 15.75 | 688 |
| 0.85 | 145.3 | 112 | 178.5 | 45.8 | 18.17 | 808 |
| 1 | 137.8 | 108.5 | 167.1 | 42.5 | 16.67 | 733 |
| 1.135 | 158.1 | 139.7 | 176.4 | 23.2 | 10.77 | 439 |
| 1.155 | 234.5 | 225.4 | 243.6 | 7.77 | 6.507 | 225 |
| 1.163 | 285.6 | 282.4 | 288.8 | 2.25 | 3.328 | 66.4 |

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

foldscan_schmittloop is a multi-node loop. Its expDC is the small-signal model's tau at V_M^newton, which needs no C_int and gives no V_M, and its expAC and direct runs start every loop node on the model's unstable eigenvector.

![tau of foldscan_schmittloop](tau_foldscan_schmittloop.png)

Points that failed (not drawn): expac 2f: 0, expac 10f: 0, expdc 2f: 0, expdc 10f: 0, direct 2f: 0, direct 10f: 0.

![tau errors of foldscan_schmittloop at the unseen Vin](tauerr_foldscan_schmittloop.png)

The tau gates and their misses are in the proof section below.

![V_M of expAC and expDC against V_M^map, foldscan_schmittloop](vm_foldscan_schmittloop.png)

### foldscan_schmittloop: step 4, loop gain and inversion

![A^2 of foldscan_schmittloop along the line](loopgain_foldscan_schmittloop.png)

A^2 max = 52.1 (Vin 0.8 V); p from it = 1.004845; the printed '+' form of equation 7 gives 207.4 at the same A^2. The report uses p = 2A^2(1 - sqrt(1 - 1/A^2)) because it reproduces the paper's worked value: p(700) = 1.000357, where the printed form gives 2799.

The loop closes at V_M: |V(out) - V_M| at Vfb = V_M is at most 13.3 uV over the Vin.

![V_M^inv - V_M^map of foldscan_schmittloop](inversion_foldscan_schmittloop.png)

Inversion at each tested Vin with p = 1.004845 and C_L = 100 fF (study.toml). The predicted rate is that of the model's slowest root of (1 - p) N(s) - s C_L D(s).

| Vin [V] | V_M^inv [V] | V_M^inv - V_M^map [mV] | settled | remaining [mV] | rate [1/us] | predicted rate [1/us] | t_run [ns] |
|---|---|---|---|---|---|---|---|
| 0.348 | 1.7547 | 0.092 | yes | 0.093 | 27.15 | 27.7 | 243.7 |
| 0.3495 | 1.7490 | 0.074 | yes | 0.076 | 34.73 | 35.21 | 194.9 |
| 0.352 | 1.7408 | 0.062 | yes | 0.064 | 44.95 | 45.37 | 153.7 |
| 0.356 | 1.7296 | 0.056 | yes | 0.056 | 58.17 | 58.56 | 120.8 |
| 0.363 | 1.7123 | 0.048 | yes | 0.049 | 76.75 | 77.12 | 92.7 |
| 0.376 | 1.6840 | 0.042 | yes | 0.042 | 103.9 | 104.3 | 68.8 |
| 0.4 | 1.6377 | 0.034 | yes | 0.035 | 142.3 | 142.7 | 49.2 |
| 0.45 | 1.5510 | 0.026 | yes | 0.027 | 196.7 | 196.9 | 29.6 |
| 0.5 | 1.4700 | -0.023 | yes | 0.023 | 233 | 232.9 | 28.0 |
| 0.55 | 1.3927 | -0.020 | yes | 0.020 | 266.6 | 266.4 | 28.2 |
| 0.6 | 1.3182 | -0.019 | yes | 0.019 | 301.9 | 301.8 | 26.6 |
| 0.65 | 1.2457 | -0.018 | yes | 0.018 | 340.3 | 340.1 | 24.7 |
| 0.7 | 1.1734 | -0.017 | yes | 0.017 | 381.3 | 381 | 22.8 |
| 0.75 | 1.0994 | -0.017 | yes | 0.017 | 420.4 | 420.1 | 21.1 |
| 0.8 | 1.0209 | -0.019 | yes | 0.019 | 446.3 | 446 | 20.2 |
| 0.85 | 0.9338 | -0.023 | yes | 0.023 | 440.2 | 439.9 | 20.7 |
| 0.9 | 0.8299 | -0.028 | yes | 0.028 | 374.7 | 374.5 | 24.3 |
| 0.95 | 0.6928 | -0.026 | yes | 0.026 | 285.4 | 285.4 | 31.4 |
| 1 | 0.5392 | -0.026 | yes | 0.026 | 272.5 | 272.4 | 31.9 |
| 1.05 | 0.3987 | -0.028 | yes | 0.028 | 262.1 | 262.1 | 32.1 |
| 1.1 | 0.2667 | -0.033 | yes | 0.033 | 227 | 227.1 | 35.9 |
| 1.135 | 0.1736 | -0.043 | yes | 0.044 | 174.6 | 174.9 | 45.3 |
| 1.148 | 0.1360 | -0.053 | yes | 0.053 | 134.9 | 135.3 | 57.4 |
| 1.155 | 0.1132 | -0.060 | yes | 0.061 | 103.8 | 104.3 | 73.0 |
| 1.159 | 0.0983 | -0.069 | yes | 0.070 | 80.99 | 81.52 | 91.7 |
| 1.1615 | 0.0874 | -0.082 | yes | 0.083 | 63.24 | 63.85 | 115.0 |
| 1.163 | 0.0797 | -0.100 | yes | 0.102 | 50.07 | 50.79 | 142.1 |

Unsettled runs: none.

Settle times (t_run, each run sized to settle from its seed): 20.2 ns (Vin 0.8 V) to 243.7 ns (Vin 0.348 V), 27 runs.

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

### foldscan_schmittloop: small-signal model at V_M^newton

![tau of the model against expAC and direct, foldscan_schmittloop](model_foldscan_schmittloop.png)

The output is held at V_M^newton and an AC sweep gives its admittance H(jw), fitted by N(s)/D(s) in a band from 1/100 to 100 times 1/tau. Each fit, of H and of every loop node's transfer from the output, must keep its worst relative residual in the band under 0.001 (study.toml [model] residual). The model's tau at a load C_L is 1/s of the positive root of N(s) - s C_L D(s), and a loop node's transfer is its voltage per volt at the output at s = 1/tau.

The model at each tested Vin:

| Vin [V] | order | worst residual | band [1/s] | H(0) [uA/V] | DC slope [uA/V] | H(0) error [%] | tau at 2 fF [ps] | tau at 10 fF [ps] | tau at 100 fF [ps] | slowest stable root at 2 / 10 / 100 fF [1/s] | n at s = 1/tau, 2 / 10 / 100 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.348 | 3 (n 2) | 6e-06 | 1.69e+07 to 2.73e+11 | 563.312 | 563.313 | -0.00014 | 366 | 386.5 | 590.7 | -1.15e+11 / -6.7e+10 / -1.69e+10 | -1.16 / -1.19 / -1.37 |
| 0.3495 | 3 (n 2) | 1.3e-05 | 2.11e+07 to 3.48e+11 | 714.935 | 714.936 | -0.00011 | 287.7 | 305.2 | 474.8 | -1.15e+11 / -6.69e+10 / -1.71e+10 | -1.05 / -1.08 / -1.3 |
| 0.352 | 3 (n 2) | 3.3e-05 | 2.64e+07 to 4.5e+11 | 919.626 | 919.626 | -9.4e-05 | 222.5 | 237.5 | 378.2 | -1.14e+11 / -6.66e+10 / -1.73e+10 | -0.925 / -0.962 / -1.21 |
| 0.356 | 3 (n 2) | 7.5e-05 | 3.31e+07 to 5.86e+11 | 1183.98 | 1183.98 | -9.2e-05 | 170.8 | 183.9 | 301.8 | -1.13e+11 / -6.62e+10 / -1.76e+10 | -0.796 / -0.838 / -1.12 |
| 0.363 | 3 (n 2) | 0.00024 | 4.22e+07 to 7.9e+11 | 1553.89 | 1553.89 | -0.00013 | 126.6 | 138.2 | 236.9 | -1.12e+11 / -6.54e+10 / -1.78e+10 | -0.655 / -0.705 / -1.02 |
| 0.376 | 3 (n 3) | 0.00031 | 5.52e+07 to 1.14e+12 | 2090.65 | 2090.66 | -0.00029 | 87.96 | 98.48 | 181.2 | -1.1e+11 / -6.36e+10 / -1.81e+10 | -0.507 / -0.565 / -0.911 |
| 0.4 | 3 (n 3) | 0.00089 | 7.34e+07 to 1.78e+12 | 2840.75 | 2840.77 | -0.00067 | 56.03 | 66.05 | 136.2 | -1.05e+11 / -6e+10 / -1.81e+10 | -0.366 / -0.437 / -0.819 |
| 0.45 | 3 (n 2) | 0.00084 | 9.44e+07 to 2.82e+12 | 3871.37 | 3871.39 | -0.00047 | 35.47 | 45.24 | 105.9 | -9.72e+10 / -5.57e+10 / -1.81e+10 | -0.26 / -0.345 / -0.755 |
| 0.5 | 3 (n 3) | 0.00019 | 1.02e+08 to 3.16e+12 | 4519.23 | 4519.22 | 2.3e-05 | 31.68 | 41.24 | 98.52 | -9.66e+10 / -5.52e+10 / -1.8e+10 | -0.239 / -0.326 / -0.745 |
| 0.55 | 3 (n 3) | 0.00038 | 1.05e+08 to 3.26e+12 | 5090.44 | 5090.43 | 0.00026 | 30.7 | 40.07 | 95.41 | -9.74e+10 / -5.54e+10 / -1.8e+10 | -0.232 / -0.319 / -0.743 |
| 0.6 | 3 (n 3) | 0.00048 | 1.07e+08 to 3.29e+12 | 5658.98 | 5658.96 | 0.00033 | 30.41 | 39.62 | 93.57 | -9.83e+10 / -5.57e+10 / -1.79e+10 | -0.228 / -0.315 / -0.741 |
| 0.65 | 3 (n 3) | 0.00034 | 1.08e+08 to 3.3e+12 | 6235.25 | 6235.24 | 0.00024 | 30.33 | 39.41 | 92.23 | -9.92e+10 / -5.6e+10 / -1.78e+10 | -0.225 / -0.311 / -0.739 |
| 0.7 | 3 (n 3) | 0.00021 | 1.1e+08 to 3.32e+12 | 6811.65 | 6811.65 | 4.8e-05 | 30.16 | 39.09 | 90.79 | -1e+11 / -5.65e+10 / -1.78e+10 | -0.223 / -0.31 / -0.74 |
| 0.75 | 3 (n 2) | 0.00068 | 1.12e+08 to 3.36e+12 | 7338.77 | 7338.79 | -0.00024 | 29.73 | 38.48 | 88.95 | -1.02e+11 / -5.74e+10 / -1.8e+10 | -0.224 / -0.311 / -0.746 |
| 0.8 | 4 (n 2) | 0.00058 | 1.14e+08 to 3.4e+12 | 7679.05 | 7679.04 | 3.8e-05 | 29.38 | 37.99 | 87.55 | -1.04e+11 / -5.82e+10 / -1.82e+10 | -0.224 / -0.312 / -0.749 |
| 0.85 | 4 (n 3) | 0.00011 | 1.13e+08 to 3.34e+12 | 7582.48 | 7582.48 | 3.5e-05 | 29.97 | 38.65 | 88.72 | -1.04e+11 / -5.81e+10 / -1.81e+10 | -0.22 / -0.306 / -0.733 |
| 0.9 | 4 (n 3) | 5.7e-05 | 1.03e+08 to 3e+12 | 6626.04 | 6626.04 | 3.2e-05 | 33.31 | 42.6 | 96.82 | -1.01e+11 / -5.56e+10 / -1.71e+10 | -0.204 / -0.282 / -0.671 |
| 0.95 | 3 (n 3) | 0.00097 | 9.04e+07 to 2.57e+12 | 5253.26 | 5253.28 | -0.00051 | 38.94 | 49.25 | 110.6 | -9.63e+10 / -5.22e+10 / -1.58e+10 | -0.185 / -0.253 / -0.591 |
| 1 | 4 (n 3) | 2.7e-05 | 9.3e+07 to 2.68e+12 | 5093.27 | 5093.27 | 2e-05 | 37.35 | 47.43 | 107.5 | -9.98e+10 / -5.4e+10 / -1.64e+10 | -0.192 / -0.261 / -0.605 |
| 1.05 | 4 (n 3) | 3.1e-05 | 9.65e+07 to 2.81e+12 | 4969.88 | 4969.88 | 2.2e-05 | 35.59 | 45.33 | 103.6 | -1.04e+11 / -5.65e+10 / -1.73e+10 | -0.204 / -0.276 / -0.631 |
| 1.1 | 4 (n 3) | 2e-05 | 9.37e+07 to 2.66e+12 | 4391.36 | 4391.36 | 2.1e-05 | 37.56 | 47.24 | 106.7 | -1.09e+11 / -5.88e+10 / -1.79e+10 | -0.223 / -0.294 / -0.645 |
| 1.135 | 3 (n 2) | 0.00054 | 7.88e+07 to 1.92e+12 | 3439.75 | 3439.75 | -0.00016 | 52.17 | 61.8 | 127 | -1.23e+11 / -6.5e+10 / -1.84e+10 | -0.298 / -0.359 / -0.686 |
| 1.148 | 3 (n 2) | 0.00011 | 6.21e+07 to 1.27e+12 | 2683.99 | 2683.99 | -2.4e-05 | 78.68 | 88.26 | 161 | -1.44e+11 / -7.39e+10 / -1.9e+10 | -0.424 / -0.473 / -0.765 |
| 1.155 | 3 (n 2) | 2.5e-05 | 4.82e+07 to 8.68e+11 | 2081.2 | 2081.2 | 6.1e-05 | 115.2 | 125.1 | 207.4 | -1.62e+11 / -8.24e+10 / -1.95e+10 | -0.565 / -0.604 / -0.858 |
| 1.159 | 3 (n 2) | 7.5e-06 | 3.79e+07 to 6.26e+11 | 1633.91 | 1633.91 | -3.8e-06 | 159.7 | 170.1 | 264.1 | -1.77e+11 / -8.93e+10 / -2e+10 | -0.698 / -0.729 / -0.947 |
| 1.1615 | 3 (n 2) | 3e-06 | 2.98e+07 to 4.64e+11 | 1283.66 | 1283.66 | -7.7e-06 | 215.7 | 227.2 | 335.8 | -1.89e+11 / -9.5e+10 / -2.04e+10 | -0.822 / -0.847 / -1.03 |
| 1.163 | 3 (n 2) | 1.5e-06 | 2.38e+07 to 3.55e+11 | 1023.48 | 1023.48 | 0.00044 | 281.8 | 294.6 | 420.8 | -1.98e+11 / -9.94e+10 / -2.07e+10 | -0.928 / -0.948 / -1.1 |

The model is fitted at the 26 unseen Vin too, where the direct runs are sized by its tau and started on its unstable eigenvector, and none of these fits failed. Over all 53 Vin the worst residual is 0.00098 and the worst H(0) error is 0.00067 %.

Checks of the model (rows model_slope, model_pz and model_known of signoff/foldscan.toml):

| figure | at | reference | model | error [%] | limit [%] |
|---|---|---|---|---|---|
| model_slope | tested Vin, worst at 0.4 V | DC slope 2840.77 uA/V | H(0) 2840.75 uA/V | -0.00067 | 1 |
| model_pz | Vin 0.75 V, 10 fF | .pz tau 38.484 ps | tau 38.485 ps | 0.0021 | 1 |
| model_known | Vin 0.75 V, 10 fF | added 2 fF | recovered 2.0000 fF | 0.0012 | 5 |

The .pz pole search was complete. Its slowest stable pole lies at -5.735e+10 1/s, and the model's at -5.736e+10 1/s. The direct runs of the known capacitor give a tau of 38.48 ps bare and 40.32 ps with it. The model's tau(C_L) converts each tau to a load, and the two loads differ by the recovered capacitance.

The single-node C_int is still measured here, as a finding that no gate uses. An added 2 fF comes back with an error of up to 808 % (cint_known), and the C_int values of the two loads differ by up to 48.3 % (cint_loads), because the loop node n lags the output and no one output capacitance describes the loop.

### foldscan_schmittloop: proof, the methods against each other

![V_M differences between the methods, foldscan_schmittloop](proof_foldscan_schmittloop.png)

The histograms in numbers (tested Vin; V_M of the map, inversion and Newton as compare.vm_values gives them):

| difference | Vin compared | Vin without a value | min [mV] | median [mV] | max [mV] |
|---|---|---|---|---|---|
| V_M^map - V_M^newton | 27 | 0 | -0.0013 | 0.0001 | 0.0015 |
| V_M^inv - V_M^newton | 27 | 0 | -0.1018 | -0.0201 | 0.0926 |
| V_M^map - V_M^inv | 27 | 0 | -0.0916 | 0.0204 | 0.1005 |
| V_M^expAC - V_M^newton, 2fF | 27 | 0 | -0.0768 | 0.0011 | 0.0604 |
| V_M^expAC - V_M^newton, 10fF | 27 | 0 | -0.0696 | 0.0014 | 0.0544 |
| V_M^expDC - V_M^newton | none: expDC of a multi-node loop is the model's tau and gives no V_M | - | - | - | - |

vm_spread (compare.vm_spread, worst pairwise V_M difference over the tested Vin): 0.102 mV, limit 5 mV; methods compared: inversion, map, newton.

Tau gates (compare.gates): the error of each method's published tau(Vin) against the direct runs at the unseen Vin.

| figure | worst error [%] | limit [%] | unseen judged | unseen failed | tested failed |
|---|---|---|---|---|---|
| tau_expac_2f | 1.28 | 5 | 26 | 0 | 0 |
| tau_expac_10f | 1.08 | 5 | 26 | 0 | 0 |
| tau_expdc_2f | 1.25 | 5 | 26 | 0 | 0 |
| tau_expdc_10f | 1.08 | 5 | 26 | 0 | 0 |

Misses of foldscan_schmittloop: no misses.

Run time of each method per Vin point on our decks (a step runs its points in one ngspice process, Newton's re-seeds in a second) and its ratio to the map's, beside the same ratio in Table I of Efficient Metastability Characterization for Schmitt-Triggers (section IV-A; its 'static' is our Newton):

| method | wall time [s] | Vin points | per point [s] | / map | Table I (loop) / map |
|---|---|---|---|---|---|
| map + refine | 6.70 | 53 tested and unseen | 0.126 | 1 | 1 |
| expAC | 7.93 | 27 tested | 0.294 | 2.33 | 2.54 |
| expDC | no ngspice run | 27 tested | - | - | 0.0078 |
| inversion | 1.72 | 27 tested, simulated | 0.064 | 0.504 | 4.88 |
| Newton | 1.87 | 53 tested and unseen | 0.035 | 0.28 | 0.00295 |
| small-signal model | 12.00 | 53 tested and unseen | 0.226 | 1.79 | - |
| direct | 8.57 | 26 unseen | 0.329 | 2.61 | - |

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
| 0.69 | 2.353 | 2.352 | 2.353 | 0.0633 | 2 | 0.021 |
| 0.698 | 2.191 | 2.192 | 2.191 | 0.0282 | 2 | 0.00873 |
| 0.718 | 2.174 | 2.175 | 2.173 | 0.0803 | 2 | 0.0245 |
| 0.77 | 2.327 | 2.322 | 2.331 | 0.388 | 2.002 | 0.114 |
| 0.83 | 2.679 | 2.668 | 2.689 | 0.802 | 2.006 | 0.293 |
| 0.89 | 2.654 | 2.645 | 2.663 | 0.698 | 2.005 | 0.251 |
| 0.95 | 2.338 | 2.341 | 2.334 | 0.292 | 1.998 | 0.0913 |
| 1 | 2.193 | 2.196 | 2.19 | 0.264 | 1.998 | 0.078 |
| 1.029 | 2.245 | 2.245 | 2.246 | 0.0152 | 2 | 0.00643 |
| 1.04 | 2.504 | 2.5 | 2.509 | 0.381 | 2.003 | 0.129 |
| 1.044 | 2.832 | 2.825 | 2.839 | 0.498 | 2.004 | 0.196 |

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

Inversion at each tested Vin with p = 1.029662 and C_L = 10 fF (study.toml). The predicted rate is that of the model's slowest root of (1 - p) N(s) - s C_L D(s).

| Vin [V] | V_M^inv [V] | V_M^inv - V_M^map [mV] | settled | remaining [mV] | rate [1/us] | predicted rate [1/us] | t_run [ns] |
|---|---|---|---|---|---|---|---|
| 0.69 | 0.0762 | -0.050 | yes | 0.052 | 8.232 | 8.273 | 858.4 |
| 0.6915 | 0.0863 | -0.042 | yes | 0.042 | 9.917 | 9.946 | 723.2 |
| 0.694 | 0.1015 | -0.037 | yes | 0.037 | 11.84 | 11.87 | 613.7 |
| 0.698 | 0.1240 | -0.034 | yes | 0.034 | 14.09 | 14.1 | 522.4 |
| 0.705 | 0.1613 | -0.033 | yes | 0.033 | 17.4 | 17.43 | 427.9 |
| 0.718 | 0.2283 | -0.032 | yes | 0.033 | 23.67 | 23.7 | 318.8 |
| 0.74 | 0.3392 | -0.030 | yes | 0.032 | 35.68 | 35.68 | 214.5 |
| 0.77 | 0.4918 | -0.029 | yes | 0.030 | 52.84 | 52.81 | 147.6 |
| 0.8 | 0.6524 | -0.029 | yes | 0.029 | 68.73 | 68.75 | 116.8 |
| 0.83 | 0.8027 | -0.029 | yes | 0.029 | 99.39 | 99.43 | 81.5 |
| 0.86 | 0.9253 | -0.026 | yes | 0.026 | 125.1 | 125.1 | 62.3 |
| 0.89 | 1.0369 | -0.024 | yes | 0.024 | 127.8 | 127.7 | 54.9 |
| 0.92 | 1.1502 | 0.025 | yes | 0.025 | 111.5 | 111.6 | 44.8 |
| 0.95 | 1.2715 | 0.027 | yes | 0.028 | 87.97 | 88.04 | 79.3 |
| 0.98 | 1.3995 | 0.031 | yes | 0.031 | 65.29 | 65.36 | 114.2 |
| 1 | 1.4880 | 0.033 | yes | 0.034 | 50.85 | 50.9 | 149.9 |
| 1.016 | 1.5615 | 0.036 | yes | 0.036 | 39.72 | 39.78 | 193.5 |
| 1.029 | 1.6248 | 0.037 | yes | 0.038 | 30.7 | 30.75 | 249.9 |
| 1.036 | 1.6616 | 0.040 | yes | 0.040 | 25.22 | 25.27 | 301.7 |
| 1.04 | 1.6846 | 0.045 | yes | 0.045 | 21.09 | 21.14 | 357.1 |
| 1.0425 | 1.7007 | 0.053 | yes | 0.054 | 17.35 | 17.43 | 428.1 |
| 1.044 | 1.7117 | 0.067 | yes | 0.068 | 14.17 | 14.26 | 516.7 |

Unsettled runs: none.

Settle times (t_run, each run sized to settle from its seed): 44.8 ns (Vin 0.92 V) to 858.4 ns (Vin 0.69 V), 22 runs.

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

### foldscan_schmittadj: small-signal model at V_M^newton

![tau of the model against expAC and direct, foldscan_schmittadj](model_foldscan_schmittadj.png)

The output is held at V_M^newton and an AC sweep gives its admittance H(jw), fitted by N(s)/D(s) in a band from 1/100 to 100 times 1/tau. Each fit, of H and of every loop node's transfer from the output, must keep its worst relative residual in the band under 0.001 (study.toml [model] residual). The model's tau at a load C_L is 1/s of the positive root of N(s) - s C_L D(s), and a loop node's transfer is its voltage per volt at the output at s = 1/tau.

The model at each tested Vin:

| Vin [V] | order | worst residual | band [1/s] | H(0) [uA/V] | DC slope [uA/V] | H(0) error [%] | tau at 2 fF [ps] | tau at 10 fF [ps] | slowest stable root at 2 / 10 fF [1/s] |
|---|---|---|---|---|---|---|---|---|---|
| 0.69 | 3 | 0.00046 | 2.24e+06 to 6.36e+10 | 2.7695 | 2.76951 | -0.00043 | 1571 | 4460 | -1.4e+10 / -1.38e+10 |
| 0.6915 | 3 | 0.00075 | 2.71e+06 to 7.75e+10 | 3.33022 | 3.33025 | -0.00093 | 1290 | 3692 | -1.43e+10 / -1.42e+10 |
| 0.694 | 4 | 1.1e-07 | 3.25e+06 to 9.38e+10 | 3.97459 | 3.97459 | -1.5e-05 | 1066 | 3079 | -1.38e+10 / -1.37e+10 |
| 0.698 | 3 | 0.00015 | 3.88e+06 to 1.13e+11 | 4.72426 | 4.72422 | 0.00098 | 887.2 | 2580 | -8.52e+10 / -8.62e+10 |
| 0.705 | 4 | 1.2e-07 | 4.8e+06 to 1.4e+11 | 5.83726 | 5.83727 | -0.00019 | 713.8 | 2084 | -1.61e+10 / -1.61e+10 |
| 0.718 | 4 | 4.8e-07 | 6.52e+06 to 1.9e+11 | 7.93729 | 7.93733 | -0.00058 | 525.9 | 1534 | -1.98e+10 / -1.99e+10 |
| 0.74 | 4 | 2.4e-05 | 9.78e+06 to 2.83e+11 | 11.9505 | 11.9511 | -0.0049 | 353.6 | 1023 | -2.78e+10 / -2.79e+10 |
| 0.77 | 4 | 0.00071 | 1.44e+07 to 4.09e+11 | 17.6801 | 17.6926 | -0.071 | 244.2 | 696.8 | -3.63e+10 / -3.64e+10 |
| 0.8 | 4 | 7.6e-05 | 1.84e+07 to 5.12e+11 | 23.0023 | 23.0022 | 0.00045 | 195.3 | 544.4 | -5.77e+09 / -5.73e+09 |
| 0.83 | 3 | 0.0008 | 2.62e+07 to 7.13e+11 | 33.2536 | 33.2562 | -0.0075 | 140.3 | 381.6 | -6.94e+10 / -6.66e+10 |
| 0.86 | 4 | 7.7e-05 | 3.28e+07 to 8.88e+11 | 41.8215 | 41.8218 | -0.00068 | 112.6 | 304.4 | -5.75e+10 / -5.64e+10 |
| 0.89 | 4 | 0.00011 | 3.37e+07 to 9.2e+11 | 42.7223 | 42.7225 | -0.00036 | 108.7 | 296.4 | -4.63e+10 / -4.57e+10 |
| 0.92 | 4 | 0.00014 | 2.98e+07 to 8.29e+11 | 37.334 | 37.3342 | -0.00059 | 120.6 | 335.1 | -3.64e+10 / -3.63e+10 |
| 0.95 | 4 | 0.00021 | 2.39e+07 to 6.79e+11 | 29.4758 | 29.4754 | 0.0014 | 147.3 | 418.5 | -2.56e+10 / -2.58e+10 |
| 0.98 | 5 | 3.8e-07 | 1.79e+07 to 5.17e+11 | 21.8884 | 21.8885 | -0.00058 | 193.5 | 558.6 | -1.85e+10 / -1.86e+10 |
| 1 | 4 | 0.0007 | 1.4e+07 to 4.06e+11 | 17.0482 | 17.05 | -0.011 | 246.1 | 715 | -1.48e+10 / -1.49e+10 |
| 1.016 | 4 | 0.00029 | 1.09e+07 to 3.18e+11 | 13.3231 | 13.3231 | -0.00027 | 314.7 | 914.9 | -1.24e+10 / -1.24e+10 |
| 1.029 | 4 | 9e-05 | 8.41e+06 to 2.43e+11 | 10.297 | 10.297 | -0.00021 | 412.2 | 1189 | -1.1e+10 / -1.1e+10 |
| 1.036 | 4 | 3.3e-05 | 6.85e+06 to 1.94e+11 | 8.45902 | 8.45903 | -5.2e-05 | 514.5 | 1461 | -1.02e+10 / -1.01e+10 |
| 1.04 | 4 | 1.2e-05 | 5.66e+06 to 1.57e+11 | 7.07346 | 7.07372 | -0.0037 | 636 | 1768 | -9.97e+09 / -9.84e+09 |
| 1.0425 | 4 | 3.9e-06 | 4.6e+06 to 1.25e+11 | 5.82773 | 5.8282 | -0.0079 | 800.9 | 2176 | -1.01e+10 / -9.87e+09 |
| 1.044 | 4 | 1.3e-06 | 3.71e+06 to 9.88e+10 | 4.76652 | 4.76719 | -0.014 | 1012 | 2693 | -1.03e+10 / -1e+10 |

The model is fitted at the 21 unseen Vin too, where the direct runs are sized by its tau, and none of these fits failed. Over all 43 Vin the worst residual is 0.0008 and the worst H(0) error is 0.071 %.

Checks of the model (rows model_slope and model_pz of signoff/foldscan.toml):

| figure | at | reference | model | error [%] | limit [%] |
|---|---|---|---|---|---|
| model_slope | tested Vin, worst at 0.77 V | DC slope 17.6926 uA/V | H(0) 17.6801 uA/V | -0.071 | 1 |
| model_pz | Vin 0.86 V, 10 fF | .pz tau 304.42 ps | tau 304.42 ps | 0.0001 | 1 |

The .pz pole search gave up before it was complete (ngspice: "Pole-zero iteration limit reached; giving up after 661 trials"), so its list of stable poles may be short. The one positive pole is what is judged. Its slowest stable pole lies at -5.634e+10 1/s, and the model's at -5.635e+10 1/s.

On a single-node cell the output's capacitance near DC, -dH/ds at s = 0, is the C_int that the transients measure. The two at each Vin where C_int is measured:

| Vin [V] | -dH/ds(0) [fF] | C_int [fF] | ratio |
|---|---|---|---|
| 0.69 | 2.354 | 2.353 | 1.0007 |
| 0.698 | 2.191 | 2.191 | 0.9996 |
| 0.718 | 2.172 | 2.174 | 0.9990 |
| 0.77 | 2.32 | 2.327 | 0.9971 |
| 0.83 | 2.702 | 2.679 | 1.0086 |
| 0.89 | 2.676 | 2.654 | 1.0082 |
| 0.95 | 2.33 | 2.338 | 0.9966 |
| 1 | 2.186 | 2.193 | 0.9970 |
| 1.029 | 2.246 | 2.245 | 1.0001 |
| 1.04 | 2.514 | 2.504 | 1.0037 |
| 1.044 | 2.848 | 2.832 | 1.0055 |

### foldscan_schmittadj: proof, the methods against each other

![V_M differences between the methods, foldscan_schmittadj](proof_foldscan_schmittadj.png)

The histograms in numbers (tested Vin; V_M of the map, inversion and Newton as compare.vm_values gives them):

| difference | Vin compared | Vin without a value | min [mV] | median [mV] | max [mV] |
|---|---|---|---|---|---|
| V_M^map - V_M^newton | 22 | 0 | -0.0010 | 0.0000 | 0.0009 |
| V_M^inv - V_M^newton | 22 | 0 | -0.0514 | -0.0249 | 0.0676 |
| V_M^map - V_M^inv | 22 | 0 | -0.0668 | 0.0249 | 0.0504 |
| V_M^expAC - V_M^newton, 2fF | 22 | 0 | -0.0425 | 0.0019 | 0.0647 |
| V_M^expAC - V_M^newton, 10fF | 22 | 0 | -0.0418 | 0.0024 | 0.0580 |
| V_M^expDC - V_M^newton, 2fF | 22 | 0 | -0.0504 | -0.0029 | 0.0417 |
| V_M^expDC - V_M^newton, 10fF | 22 | 0 | -0.0504 | -0.0029 | 0.0417 |

vm_spread (compare.vm_spread, worst pairwise V_M difference over the tested Vin): 0.068 mV, limit 5 mV; methods compared: inversion, map, newton.

Tau gates (compare.gates): the error of each method's published tau(Vin) against the direct runs at the unseen Vin.

| figure | worst error [%] | limit [%] | unseen judged | unseen failed | tested failed |
|---|---|---|---|---|---|
| tau_expac_2f | 1.23 | 5 | 21 | 0 | 0 |
| tau_expac_10f | 1.52 | 5 | 21 | 0 | 0 |
| tau_expdc_2f | 1.14 | 5 | 21 | 0 | 0 |
| tau_expdc_10f | 1.33 | 5 | 21 | 0 | 0 |

Misses of foldscan_schmittadj: no misses.

Run time of each method per Vin point on our decks (a step runs its points in one ngspice process, Newton's re-seeds in a second) and its ratio to the map's, beside the same ratio in Table I of Efficient Metastability Characterization for Schmitt-Triggers (section IV-A; its 'static' is our Newton):

| method | wall time [s] | Vin points | per point [s] | / map | Table I (adjust) / map |
|---|---|---|---|---|---|
| map + refine | 7.25 | 43 tested and unseen | 0.169 | 1 | 1 |
| expAC | 6.77 | 22 tested | 0.308 | 1.83 | 0.643 |
| expDC | no ngspice run | 22 tested | - | - | 0.00361 |
| inversion | 1.57 | 22 tested, simulated | 0.071 | 0.422 | 1.23 |
| Newton | 1.75 | 43 tested and unseen | 0.041 | 0.242 | 0.00235 |
| small-signal model | 13.57 | 43 tested and unseen | 0.316 | 1.87 | - |
| direct | 6.99 | 21 unseen | 0.333 | 1.97 | - |

Table I's times are totals over its 125 metastable grid points, each method approaching V_M within 10 uV; the map's is 362.692 s. Our map is a coarse grid with a refined window per Vin (study.toml [map]), so the two maps do not do the same work.

Errors: none.

## foldscan_dlatch: storage loop in hold

From build/study/tt/foldscan_dlatch_hold.json: foldscan_dlatch at tt with GATE = 0, wall time 5.93 s. Its figures are judged by the rows NAME_dlatchhold of signoff/foldscan.toml.

| figure | value |
|---|---|
| stable roots | 0.0000 V and 1.8000 V |
| V_M^map | 0.881017 V |
| V_M^newton | 0.881017 V, V_M^map - V_M^newton = 0.08 uV |
| A^2 | 137.5 |
| product of the inverters' slopes | 137.5, 0.00145 % from A^2 (limit: 5 %) |

The small-signal model at V_M^newton:

| V_M [V] | order | worst residual | band [1/s] | H(0) [uA/V] | DC slope [uA/V] | H(0) error [%] | tau at 2 fF [ps] | tau at 10 fF [ps] | slowest stable root at 2 / 10 fF [1/s] | x at s = 1/tau, 2 / 10 fF | y at s = 1/tau, 2 / 10 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.881017 | 6 (x 5, y 5) | 0.0001 | 1.79e+08 to 2.71e+12 | 2270.97 | 2270.97 | 0.00025 | 36.86 | 55.73 | -3.78e+10 +/- 4.37e+10j / -2.57e+10 +/- 2.64e+10j | 0.304 / 0.391 | -0.688 / -1.28 |

Checks of the model (rows model_slope, model_pz and model_known of signoff/foldscan.toml):

| figure | at | reference | model | error [%] | limit [%] |
|---|---|---|---|---|---|
| model_slope | V_M^newton | DC slope 2270.97 uA/V | H(0) 2270.97 uA/V | 0.00025 | 1 |
| model_pz | V_M^newton, 10 fF | .pz tau 55.725 ps | tau 55.725 ps | -3e-05 | 1 |
| model_known | V_M^newton, 10 fF | added 2 fF | recovered 1.9945 fF | 0.28 | 5 |

The .pz pole search gave up before it was complete (ngspice: "Pole-zero iteration limit reached; giving up after 387 trials"), so its list of stable poles may be short. The one positive pole is what is judged. Its slowest stable pole lies at -2.568e+10 1/s, and the model's at -2.568e+10 1/s. The direct runs of the known capacitor give a tau of 55.54 ps bare and 59.1 ps with it. The model's tau(C_L) converts each tau to a load, and the two loads differ by the recovered capacitance.

tau at each load, from expAC (released at the refined bracket's ends), expDC (the model's tau) and the direct runs from V_M^newton, every run started on the model's unstable eigenvector:

| C_L [fF] | expAC [ps] | expDC [ps] | direct [ps] | expAC error [%] | expDC error [%] |
|---|---|---|---|---|---|
| 2 | 36.632 | 36.865 | 36.647 | -0.04 | 0.594 |
| 10 | 55.557 | 55.725 | 55.544 | 0.0225 | 0.326 |

The errors are against direct. Rows tau_expac_LOAD_dlatchhold and tau_expdc_LOAD_dlatchhold limit them to 5 %.

The inversion, with p from A^2 and C_L = 10 fF:

| p | V_M^inv [V] | V_M^inv - V_M^map [uV] | V_M^inv - V_M^newton [uV] | settled | remaining [mV] | rate [1/us] | predicted rate [1/us] |
|---|---|---|---|---|---|---|---|
| 1.001825 | 0.881050 | 32.8 | 32.9 | yes | 0.033 | 467.4 | 468.5 |

vm_spread, the widest gap between V_M^map, V_M^newton and V_M^inv, is 0.0329 mV (limit: 5 mV).

The single-node C_int is still measured here, as a finding that no gate uses. An added 2 fF comes back with an error of 463 % (cint_known), and the C_int values of the two loads differ by 54.3 % (cint_loads), because the loop nodes x and y lag the output and no one output capacitance describes the loop. Its value is 49.9 fF with the 2 fF load and 87.2 fF with the 10 fF load.

Misses in hold: no misses.

## Latch skew sweeps

Each latch is swept at its loads (study.toml [latches.CELL]) with D rising and falling. A sweep is one ngspice process. It finds the window centre Tc by bisection, then moves D to Tc +/- Delta T on both sides, with Delta T from 1 ps down to 1e-24 s (2 runs a decade), and adds the check skews, which no fit uses, and a normal run. tr runs from the clock's 50 % point to the output's last crossing of 90 % (rising) or 10 % (falling) of VDD. The right side (D before Tc) takes the new level and the left side (D after Tc) keeps the old one. Each side has its own fit tr = tau ln(T0 / Delta T), and T0 of the window is the sum of the sides' T0.

In the tables below, Tc is the skew of D before the closing clock edge at the centre of the window, and tr0 is tr of the normal run 20 ps past it. A side's floor is the first Delta T, going down the list, where tr gains less than 80 % of its median gain a decade (none: every decade gains enough). The fits use the metastable runs at Delta T of fit_limit and more, which is 100 times the higher floor. A check skew's error is |predicted - measured tr| as a share of its allowance, the larger of 5 % of tr and 2 ps, so 1 uses the whole allowance. The .meas column compares tr of the run nearest Delta T = 1e-16 s on the right side with the deck's own .meas of it.

In the plots of tr against Delta T, each row of panels is a load and each column a D direction. Filled markers are the right side (D before Tc, the new level taken) and open markers the left side (D after Tc, the old level kept). Circles are metastable runs, squares normal runs and crosses runs that ended on the other side's level. The lines are each side's fit over the runs it uses, the stars the check skews, the dotted vertical line fit_limit and the dotted horizontal line tr0. Runs that show no change or end censored have no tr and are marked along the bottom of the panel.

A flop's master is swept in this way with CLK held high after the closing edge, and its slave again with CLK falling while the master still hangs. Its section adds the slave loop's small-signal model. The dynamic latch has no loop and so no window centre. Its sweeps find the region boundaries TC1 and TC2 instead, and its section says how they run and how to read them.

## foldscan_dlatch: skew study

From build/study/tt/foldscan_dlatch_skew.json: foldscan_dlatch at tt, swept at 6 characterised loads and the unseen load of 15 fF with D rising and falling. Its figures are judged by the rows NAME_dlatch of signoff/foldscan.toml.

| figure | value | limit |
|---|---|---|
| tr_predict | 0.165 | 1 |
| tr_meas | 3.74e-05 % | 1 % |
| load_predict | 0.11 | 1 |
| window_unseen | 1.68 % | 5 % |
| model_tau | 1.02 % | 5 % |

| C_L [fF] | D | Tc [ps] | tr0 [ps] | tau right [ps] | tau left [ps] | T0 right [ps] | T0 left [ps] | T0 [ps] | floor right [s] | floor left [s] | fit_limit [s] | points right / left | worst check error | tr against .meas [%] | time [s] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | rise | 85.25 | 34.91 | 30.93 | 30.9 | 58.54 | 24.48 | 83.03 | 3.2e-23 | 1e-22 | 1e-20 | 16 / 16 | 0.0972 | 4.9e-07 | 60.8 |
| 0.5 | fall | 90.19 | 17.83 | 30.85 | 30.78 | 7.637 | 19.21 | 26.85 | 3.2e-23 | 1e-23 | 3.2e-21 | 17 / 18 | 0.136 | 1.3e-06 | 54.8 |
| 1.30797 | rise | 87.38 | 43.53 | 34.26 | 34.22 | 71.55 | 28.7 | 100.3 | 1e-23 | 3.2e-23 | 3.2e-21 | 18 / 18 | 0.0998 | 1.1e-05 | 63.2 |
| 1.30797 | fall | 90.87 | 24.88 | 34.09 | 34.07 | 7.557 | 19.5 | 27.06 | 1e-23 | 3.2e-23 | 3.2e-21 | 17 / 18 | 0.143 | 7.5e-06 | 53.9 |
| 3.42157 | rise | 92.42 | 67.03 | 40.94 | 40.62 | 91.42 | 36.19 | 127.6 | 1e-22 | 3.2e-23 | 1e-20 | 16 / 16 | 0.165 | 7.1e-06 | 57.2 |
| 3.42157 | fall | 92.33 | 44.45 | 40.72 | 40.86 | 8.633 | 23.54 | 32.17 | 3.2e-23 | 1e-22 | 1e-20 | 15 / 16 | 0.137 | 8.2e-06 | 57.6 |
| 8.95062 | rise | 101.6 | 134.3 | 53.74 | 53.65 | 197.5 | 57.93 | 255.4 | 3.2e-23 | 1e-22 | 1e-20 | 16 / 15 | 0.0268 | 6.2e-06 | 56.6 |
| 8.95062 | fall | 95.87 | 93.12 | 53.39 | 53.65 | 17.8 | 58.28 | 76.09 | 1e-22 | 3.2e-23 | 1e-20 | 15 / 16 | 0.0764 | 4.7e-06 | 50.2 |
| 12 | rise | 107.8 | 170.1 | 59.13 | 59.15 | 337.4 | 87.3 | 424.7 | 1e-22 | 3.2e-23 | 1e-20 | 16 / 15 | 0.0307 | 4.2e-06 | 53.3 |
| 12 | fall | 98.62 | 118.9 | 59.03 | 59.18 | 31.53 | 116.7 | 148.2 | 3.2e-23 | 1e-22 | 1e-20 | 15 / 16 | 0.044 | 3.4e-06 | 49.8 |
| 15 (unseen) | rise | 115 | 204.2 | 64.01 | 64.06 | 495.8 | 117.4 | 613.2 | 1e-22 | 3.2e-23 | 1e-20 | 16 / 15 | 0.0211 | 4.2e-06 | 46.0 |
| 15 (unseen) | fall | 102.4 | 143.8 | 64.1 | 64.1 | 53.03 | 218.7 | 271.7 | 1e-23 | 1e-23 | 1e-21 | 18 / 19 | 0.0273 | 1.1e-06 | 46.1 |
| 23.4143 | rise | 141.3 | 294 | 75.93 | 76.02 | 1148 | 222.7 | 1371 | 1e-22 | 3.2e-23 | 1e-20 | 16 / 15 | 0.0113 | 1.7e-05 | 51.9 |
| 23.4143 | fall | 118.8 | 210 | 75.9 | 75.95 | 144 | 718.1 | 862.2 | 3.2e-23 | 1e-22 | 1e-20 | 16 / 16 | 0.0282 | 3.7e-05 | 52.1 |

Failed runs: none.

![tr against Delta T, foldscan_dlatch](skew_foldscan_dlatch.png)

![check skew errors, foldscan_dlatch](checks_foldscan_dlatch.png)

The histogram holds the 112 check skews of 14 sweeps, as shares of their allowance.

Every side of every sweep shows its hang at the output from the top of the Delta T list on.

### foldscan_dlatch: hold loop

The hold loop's small-signal model at each load gives tau and tau_s (its slowest stable root), and ngspice's `.pz` of the loaded cell gives tau again. Two transients of the whole cell started at V_M +- 0.1 uV part at the saddle tau, and each run fitted on its own gives the growth with the forced node rising and falling; where those two differ, the loop's growth depends on its direction and no single tau describes both sides. Past the deepest metastable run above the fit limit, a side's window is carried from its last local slope s_d toward the model's tau at the rate of tau_s; W is that window at the settling time named.

| load (fF) | model tau (ps) | .pz tau (ps) | model - .pz (%) | saddle tau (ps) | saddle - model (%) | node rising, falling (ps) | tau_s (ns) |
|---|---|---|---|---|---|---|---|
| 0.5 | 31.185 | 31.19 | -0.000 | 30.907 | -0.892 | 30.672, 31.172 | 0.01959 |
| 1.30797 | 34.444 | 34.44 | -0.000 | 34.192 | -0.734 | 33.976, 34.429 | 0.02386 |
| 3.42157 | 41.166 | 41.17 | -0.000 | 40.946 | -0.533 | 40.76, 41.147 | 0.0303 |
| 8.95062 | 53.746 | 53.75 | -0.000 | 53.559 | -0.347 | 53.407, 53.718 | 0.03803 |
| 12 | 59.276 | 59.28 | -0.000 | 59.099 | -0.299 | 58.959, 59.245 | 0.04046 |
| 15 (unseen) | 64.176 | 64.18 | -0.000 | 64.006 | -0.266 | 63.875, 64.14 | 0.04231 |
| 23.4143 | 76.112 | 76.11 | -0.000 | 75.954 | -0.208 | 75.845, 76.066 | 0.04595 |

| load (fF) | D | side | fitted tau (ps) | s_d (ps) | model tau (ps) | fit - model (%) | s_d - model (%) | t_d (ns) | W at 2.5 ns (s) | W at 5 ns (s) | restarted slope (ps) | W at 2.5 ns, anchored over restarted (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | rise | right | 30.93 | 30.96 | 31.185 | -0.82 | -0.72 | 0.659 | 7.34e-46 | 1.12e-80 | 30.9 | +117.84 |
| 0.5 | rise | left | 30.9 | 31.12 | 31.185 | -0.91 | -0.21 | 0.633 | 3.2e-46 | 4.89e-81 | 31.18 | +4.75 |
| 0.5 | fall | right | 30.85 | 31.01 | 31.185 | -1.06 | -0.57 | 0.668 | 9.56e-47 | 1.46e-81 | 31.16 | -6.15 |
| 0.5 | fall | left | 30.78 | 30.87 | 31.185 | -1.30 | -1.01 | 0.693 | 2.18e-46 | 3.33e-81 | 30.7 | +154.55 |
| 1.30797 | rise | right | 34.26 | 34.14 | 34.444 | -0.55 | -0.88 | 0.816 | 1.83e-42 | 5.5e-74 | - | - |
| 1.30797 | rise | left | 34.22 | 34.12 | 34.444 | -0.65 | -0.94 | 0.785 | 7.51e-43 | 2.26e-74 | - | - |
| 1.30797 | fall | right | 34.09 | 34.54 | 34.444 | -1.04 | +0.27 | 0.738 | 1.9e-43 | 5.73e-75 | - | - |
| 1.30797 | fall | left | 34.07 | 34.03 | 34.444 | -1.09 | -1.21 | 0.768 | 4.53e-43 | 1.36e-74 | - | - |
| 3.42157 | rise | right | 40.94 | 40.77 | 41.166 | -0.54 | -0.96 | 0.891 | 3.33e-37 | 1.4e-63 | - | - |
| 3.42157 | rise | left | 40.62 | 41.21 | 41.166 | -1.31 | +0.10 | 0.849 | 1.22e-37 | 5.16e-64 | - | - |
| 3.42157 | fall | right | 40.72 | 41.13 | 41.166 | -1.08 | -0.10 | 0.793 | 3.07e-38 | 1.3e-64 | - | - |
| 3.42157 | fall | left | 40.86 | 40.7 | 41.166 | -0.73 | -1.14 | 0.834 | 8.41e-38 | 3.55e-64 | - | - |
| 8.95062 | rise | right | 53.74 | 54.04 | 53.746 | -0.00 | +0.54 | 1.212 | 1.23e-30 | 7.75e-51 | - | - |
| 8.95062 | rise | left | 53.65 | 53.29 | 53.746 | -0.19 | -0.85 | 1.144 | 3.46e-31 | 2.18e-51 | - | - |
| 8.95062 | fall | right | 53.39 | 53.53 | 53.746 | -0.66 | -0.41 | 1.077 | 9.98e-32 | 6.28e-52 | - | - |
| 8.95062 | fall | left | 53.65 | 53.51 | 53.746 | -0.18 | -0.45 | 1.144 | 3.46e-31 | 2.18e-51 | - | - |
| 12 | rise | right | 59.13 | 58.93 | 59.276 | -0.24 | -0.59 | 1.365 | 1.51e-28 | 7.31e-47 | - | - |
| 12 | rise | left | 59.15 | 59.38 | 59.276 | -0.21 | +0.17 | 1.286 | 4.06e-29 | 1.96e-47 | - | - |
| 12 | fall | right | 59.03 | 59.21 | 59.276 | -0.42 | -0.11 | 1.224 | 1.41e-29 | 6.82e-48 | - | - |
| 12 | fall | left | 59.18 | 58.9 | 59.276 | -0.17 | -0.63 | 1.303 | 5.31e-29 | 2.56e-47 | - | - |
| 15 (unseen) | rise | right | 64.01 | 63.91 | 64.176 | -0.26 | -0.41 | 1.502 | 5.57e-27 | 6.73e-44 | - | - |
| 15 (unseen) | rise | left | 64.06 | 64.22 | 64.176 | -0.18 | +0.07 | 1.412 | 1.37e-27 | 1.66e-44 | - | - |
| 15 (unseen) | fall | right | 64.1 | 64.57 | 64.176 | -0.12 | +0.62 | 1.584 | 6.31e-28 | 7.62e-45 | - | - |
| 15 (unseen) | fall | left | 64.1 | 63.49 | 64.176 | -0.12 | -1.06 | 1.672 | 2.47e-27 | 2.98e-44 | - | - |
| 23.4143 | rise | right | 75.93 | 75.83 | 76.112 | -0.24 | -0.37 | 1.846 | 5.84e-24 | 3.17e-38 | - | - |
| 23.4143 | rise | left | 76.02 | 76.24 | 76.112 | -0.12 | +0.17 | 1.724 | 1.19e-24 | 6.44e-39 | - | - |
| 23.4143 | fall | right | 75.9 | 76.03 | 76.112 | -0.28 | -0.11 | 1.689 | 7.43e-25 | 4.04e-39 | - | - |
| 23.4143 | fall | left | 75.95 | 75.74 | 76.112 | -0.21 | -0.49 | 1.811 | 3.67e-24 | 2e-38 | - | - |

The restarted runs (row window_deep) are read from build/runs/tt/foldscan_dlatch/skew/deep. Their slope is -d tr / d ln Delta T over every stage's runs on the side's own level.

![local slopes, foldscan_dlatch](slopes_foldscan_dlatch.png)

Each point is the slope between a metastable run and the next one above it, placed at the deeper run. Where a side's points still climb or fall at the fit limit, its fit is not the loop's tau, and the window past the deepest run bends toward the model's line. A cross is the slope between two neighbouring restarted runs of one stage, at Delta T_equiv.

### foldscan_dlatch: tau and T0 against load

![tau and T0 against load, foldscan_dlatch](loads_foldscan_dlatch.png)

Each side's tau and T0 are drawn at the characterised loads with the ln-load curves (PCHIP of ln tau and ln T0 against ln C_L) through them. Diamonds mark the sweep at the unseen load, which no fit saw. The dashed black line is the tau of the hold loop's small-signal model.

At 15 fF the curves give each side's tau and T0, beside the sweep's own fits:

| D / side | tau of the curves [ps] | tau of the sweep [ps] | difference [%] | T0 of the curves [ps] | T0 of the sweep [ps] | difference [%] |
|---|---|---|---|---|---|---|
| rise/right | 63.99 | 64.01 | -0.03 | 507.5 | 495.8 | 2.4 |
| rise/left | 64.07 | 64.06 | 0.01 | 119.3 | 117.4 | 1.7 |
| fall/right | 63.99 | 64.1 | -0.17 | 50.79 | 53.03 | -4.2 |
| fall/left | 64.08 | 64.1 | -0.02 | 207.1 | 218.7 | -5.3 |

The tr these curves predict at the check skews of the 15 fF sweep, against the tr measured there (row load_predict: the worst error, as a share of the same allowance):

| D | side | Delta T [s] | measured tr [ps] | predicted tr [ps] | error |
|---|---|---|---|---|---|
| rise | right | 5.6e-15 | 729.9 | 730.4 | 0.0141 |
| rise | right | 1.78e-16 | 950.3 | 951.1 | 0.0171 |
| rise | right | 5.6e-18 | 1171 | 1172 | 0.0213 |
| rise | right | 1.78e-19 | 1392 | 1393 | 0.0202 |
| rise | left | 5.6e-15 | 637.1 | 638.6 | 0.0456 |
| rise | left | 1.78e-16 | 858.3 | 859.5 | 0.0287 |
| rise | left | 5.6e-18 | 1080 | 1081 | 0.0251 |
| rise | left | 1.78e-19 | 1301 | 1302 | 0.0172 |
| fall | right | 5.6e-15 | 586.4 | 583.1 | 0.11 |
| fall | right | 1.78e-16 | 807.7 | 803.8 | 0.0966 |
| fall | right | 5.6e-18 | 1030 | 1025 | 0.0871 |
| fall | right | 1.78e-19 | 1251 | 1246 | 0.0778 |
| fall | left | 5.6e-15 | 677.7 | 674 | 0.107 |
| fall | left | 1.78e-16 | 900 | 895.1 | 0.109 |
| fall | left | 5.6e-18 | 1121 | 1117 | 0.0806 |
| fall | left | 1.78e-19 | 1342 | 1338 | 0.0577 |

Row window_unseen: between the characterised loads, ln Delta T + t / tau against ln load, with tau the hold loop model's, gives the window at 15 fF, held against that sweep's own fits:

| settling time [ns] | interpolated [s] | own sweep [s] | difference [%] |
|---|---|---|---|
| 0.758 | 3.244e-15 | 3.191e-15 | +1.68 |
| 1.122 | 1.104e-17 | 1.087e-17 | +1.55 |

The skew fits' tau (the mean over sides and directions) against the hold loop's small-signal model at the same load (row model_tau: the worst difference):

| C_L [fF] | tau of the sweeps [ps] | tau of the model [ps] | difference [%] |
|---|---|---|---|
| 0.5 | 30.87 | 31.19 | 1.02 |
| 1.30797 | 34.16 | 34.44 | 0.83 |
| 3.42157 | 40.79 | 41.17 | 0.92 |
| 8.95062 | 53.61 | 53.75 | 0.26 |
| 12 | 59.12 | 59.28 | 0.26 |
| 15 (unseen) | 64.07 | 64.18 | 0.17 |
| 23.4143 | 75.95 | 76.11 | 0.21 |

## sky130_fd_sc_hd__dlxtp_1: skew study

From build/study/tt/sky130_fd_sc_hd__dlxtp_1_skew.json: sky130_fd_sc_hd__dlxtp_1 at tt, swept at 2 characterised loads with D rising and falling. Its figures are judged by the rows NAME_dlxtp_1 of signoff/kitcells.toml.

| figure | value | limit |
|---|---|---|
| tr_predict | 0.949 | 1 |
| tr_meas | 8.47e-06 % | 1 % |
| load_moves | 0.205 | 1 |

| C_L [fF] | D | Tc [ps] | tr0 [ps] | tau right [ps] | tau left [ps] | T0 right [ps] | T0 left [ps] | T0 [ps] | floor right [s] | floor left [s] | fit_limit [s] | points right / left | worst check error | tr against .meas [%] | time [s] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | rise | 128.3 | 66.96 | 41.09 | 45.37 | 29.5 | 22.66 | 52.16 | 3.2e-24 | 1e-23 | 1e-21 | 19 / 18 | 0.555 | 8.5e-06 | 53.6 |
| 0.5 | fall | 19.96 | 99.58 | 44.26 | 46.03 | 71.27 | 7.293 | 78.56 | 1e-22 | 1e-22 | 1e-20 | 16 / 11 | 0.949 | 7.6e-06 | 45.5 |
| 23.4143 | rise | 128 | 454.8 | 37.64 | 48.6 | 2.883e+06 | 2.535 | 2.883e+06 | 3.2e-23 | 1e-22 | 1e-20 | 16 / 6 | 0.0453 | 4.8e-06 | 50.0 |
| 23.4143 | fall | 19.94 | 261.3 | 40.76 | no window | 6662 | 0 | 6662 | 1e-22 | none | 1e-20 | 16 / 0 | 0.0201 | 2.1e-06 | 53.5 |

Failed runs: none.

![tr against Delta T, sky130_fd_sc_hd__dlxtp_1](skew_sky130_fd_sc_hd__dlxtp_1.png)

![check skew errors, sky130_fd_sc_hd__dlxtp_1](checks_sky130_fd_sc_hd__dlxtp_1.png)

The histogram holds the 32 check skews of 4 sweeps, as shares of their allowance.

The output hides a short hang on some sides, because it stays at its level until the latch inside has hung for a while. At 0.5 fF with D rising, the left side shows only from tr = 181 ps on; at 0.5 fF with D falling, the left side shows only from tr = 349 ps on; at 23.4143 fF with D rising, the left side shows only from tr = 597 ps on. The runs of these sides at larger Delta T show no change at the output. At 23.4143 fF with D falling, the left side has no window. None of the runs of such a side at fit_limit or above moves the output, so its T0 is 0.

### sky130_fd_sc_hd__dlxtp_1: hold loop

The hold loop's small-signal model at each load gives tau and tau_s (its slowest stable root), and ngspice's `.pz` of the loaded cell gives tau again. Two transients of the whole cell started at V_M +- 0.1 uV part at the saddle tau, and each run fitted on its own gives the growth with the forced node rising and falling; where those two differ, the loop's growth depends on its direction and no single tau describes both sides. Past the deepest metastable run above the fit limit, a side's window is carried from its last local slope s_d toward the model's tau at the rate of tau_s; W is that window at the settling time named.

| load (fF) | model tau (ps) | .pz tau (ps) | model - .pz (%) | saddle tau (ps) | saddle - model (%) | node rising, falling (ps) | tau_s (ns) |
|---|---|---|---|---|---|---|---|
| 0.5 | 44.702 | 44.69 | +0.034 | 44.652 | -0.111 | 44.678, 44.627 | 0.1277 |
| 23.4143 | 40.788 | 40.77 | +0.031 | 40.76 | -0.068 | 40.792, 40.729 | 2.775 |

| load (fF) | D | side | fitted tau (ps) | s_d (ps) | model tau (ps) | fit - model (%) | s_d - model (%) | t_d (ns) | W at 2.5 ns (s) | W at 5 ns (s) | restarted slope (ps) | W at 2.5 ns, anchored over restarted (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | rise | right | 41.09 | 44.73 | 44.702 | -8.08 | +0.05 | 1.007 | 3.14e-36 | 1.62e-60 | 44.67 | +3.36 |
| 0.5 | rise | left | 45.37 | 44.54 | 44.702 | +1.50 | -0.36 | 1.078 | 1.52e-35 | 7.81e-60 | 44.61 | +0.55 |
| 0.5 | fall | right | 44.26 | 44.75 | 44.702 | -0.98 | +0.12 | 0.955 | 3.11e-35 | 1.6e-59 | 44.83 | +3.56 |
| 0.5 | fall | left | 46.03 | 44.69 | 44.702 | +2.98 | -0.02 | 0.883 | 6.15e-36 | 3.17e-60 | 44.67 | +1.55 |
| 23.4143 | rise | right | 37.64 | 37.95 | 40.788 | -7.71 | -6.95 | 1.211 | 8.99e-35 | 3.25e-62 | - | - |
| 23.4143 | rise | left | 48.6 | 44.58 | 40.788 | +19.14 | +9.29 | 0.880 | 2.28e-36 | 3.72e-62 | - | - |
| 23.4143 | fall | right | 40.76 | 40.8 | 40.788 | -0.06 | +0.03 | 1.063 | 1.61e-35 | 3.89e-62 | - | - |
| 23.4143 | fall | left | no window | - | 40.788 | - | - | - | - | - | - | - |

The restarted runs (row window_deep) are read from build/signoff/kitcells/spec/dlxtp1deep/tt/runs/tt/sky130_fd_sc_hd__dlxtp_1/deep. Their slope is -d tr / d ln Delta T over every stage's runs on the side's own level.

![local slopes, sky130_fd_sc_hd__dlxtp_1](slopes_sky130_fd_sc_hd__dlxtp_1.png)

Each point is the slope between a metastable run and the next one above it, placed at the deeper run. Where a side's points still climb or fall at the fit limit, its fit is not the loop's tau, and the window past the deepest run bends toward the model's line. A cross is the slope between two neighbouring restarted runs of one stage, at Delta T_equiv.

### sky130_fd_sc_hd__dlxtp_1: tau at its two loads

| C_L [fF] | tau rise [ps] | tau fall [ps] | tau [ps] | spread of the sides [ps] |
|---|---|---|---|---|
| 0.5 | 43.23 | 45.15 | 44.19 | 4.28 |
| 23.4143 | 43.12 | 40.76 | 41.94 | 11 |

Between 0.5 and 23.4143 fF, tau moves 2.25 ps, which is 0.205 times the widest spread of the fits (11 ps). The spread of a sweep is how far apart its two sides put tau, or the fit's worst residual where one side has no window. Row load_moves limits the ratio to 1.

## foldscan_dlatchdyn: skew study

From build/study/tt/foldscan_dlatchdyn_skew.json: foldscan_dlatchdyn at tt, a dynamic latch swept at 1 load (3.42157 fF) with D rising and falling. Its figures are judged by the rows NAME_dlatchdyn of signoff/foldscan.toml.

| figure | value | limit |
|---|---|---|
| tr_predict | 0.326 | 1 |
| tr_meas | 1.02e-05 % | 1 % |
| tc_agree | 0.0587 | 1 |

The latch stores D, through a buffer, as charge on its switch node, which drives the output inverter (Analysis of Metastable Operation in a CMOS Dynamic D-Latch, section 3.1). The inverter's DC transfer from node x gives the unity-gain points V_TIL and V_TIH and the levels of x where the output passes 90 % and 10 % of VDD, with the switch's input cut from the buffer and driven by the deck. An AC sweep into the switch, read as a resistor in series with a capacitor, gives its R_eff and the node's C_X.

| quantity | value |
|---|---|
| VDD [V] | 1.8 |
| V_TIL [V] | 0.7482 |
| output at V_TIL [V] | 1.7463 |
| V_TIH [V] | 1.0005 |
| output at V_TIH [V] | 0.0768 |
| x where the output passes 90 % of VDD [V] | 0.8099 |
| x where the output passes 10 % of VDD [V] | 0.9511 |
| R_eff [kOhm] | 25.51 |
| C_X [fF] | 4.517 |
| R_eff C_X [ps] | 115.2 |

Each sweep finds TC1, where the output just leaves its old level, and TC2, where it just reaches the new one, by bisection on the output's final level. A map of runs across the four regions then gives them again, where the switch node's held level passes the levels at which the output crosses 90 % and 10 % of VDD. The agreement is the larger of the two distances as a share of the larger of 1 % of TC and 2 ps (row tc_agree takes the worst). Equation 3 of section 3.2 estimates TC1 and TC2 from R_eff C_X for a switch that is one resistor, opens at once and sees an ideal step, so it leaves out the buffer's delay. It takes V_TIL and V_TIH, the unity-gain points, where the measured boundaries take the node levels of the output's 90 % and 10 % crossings. No row judges it, so it stands here as a figure only. Delta T_1 = TC2 - TC1 drops any offset common to both boundaries, so compare that column first.

| C_L [fF] | D | TC1 bisection [ps] | TC1 map [ps] | TC2 bisection [ps] | TC2 map [ps] | agreement | Delta T_1 [ps] | TC1 RC [ps] | TC2 RC [ps] | Delta T_1 RC [ps] |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.42157 | rise | 63.47 | 63.5 | 69.64 | 69.62 | 0.0182 | 6.174 | 61.9 | 93.5 | 31.6 |
| 3.42157 | fall | 76.89 | 76.93 | 81.33 | 81.21 | 0.0587 | 4.446 | 67.66 | 101.1 | 33.48 |

On the region-3 side, each sweep runs D at T = TC2 + Delta T_2, Delta T_2 from 1e-12 s down to 1e-14 s (4 runs a decade), and fits Delta T_2 = A exp(-tr / tau) (section 3.2, equation 5) to the runs that end in region 3. The window is then Delta T(tr) = TC2 - TC1 + A exp(-tr / tau) (equation 6). The check skews, which no fit uses, judge the fit as for the static latches (row tr_predict), and tr0 is tr of the normal run 60 ps past TC2.

| C_L [fF] | D | tr0 [ps] | A [ps] | tau [ps] | points | worst residual [ps] | worst check error | tr against .meas [%] | time [s] |
|---|---|---|---|---|---|---|---|---|---|
| 3.42157 | rise | 7.675 | 22.82 | 82.86 | 9 | 7.05 | 0.326 | 2.9e-06 | 27.5 |
| 3.42157 | fall | 1.651 | 13.91 | 89.5 | 9 | 5.6 | 0.272 | 1e-05 | 22.9 |

Failed runs: none.

![tr against T, foldscan_dlatchdyn](regions_foldscan_dlatchdyn.png)

Each panel is one sweep, every run drawn at its T and coloured by its region (section 3.2). Region-1 runs whose output never left its old level are drawn at tr = 0, as the paper's figure 13 draws them. A region-2 run ends between the output's thresholds, so tr is longer than the run and is not known. It is drawn as a triangle along the top of the panel, and the shaded band spans TC1 to TC2 of the bisections. Solid vertical lines are TC1 and TC2 by bisection and dashed ones the same from the map. Stars are the check skews. The region-3 runs crowd within a picosecond above TC2, where tr rises steeply, and the next plot spreads them out.

![Delta T_2 against tr, foldscan_dlatchdyn](delta_foldscan_dlatchdyn.png)

Delta T_2 = T - TC2 of the region-3 list against its tr, like the paper's figure 14a, a panel per load. Filled markers are the runs of the fit and open ones runs it leaves out. The lines are A exp(-tr / tau) over the fitted runs and the stars the check skews.

## sky130_fd_sc_hd__dfrtp_1: skew study

From build/study/tt/sky130_fd_sc_hd__dfrtp_1_skew.json: sky130_fd_sc_hd__dfrtp_1 at tt, a master-slave flop swept at 1 load (3.42157 fF) with D rising and falling. Its figures are judged by the rows NAME_dfrtp_1 of signoff/kitcells.toml.

| figure | value | limit |
|---|---|---|
| tr_predict | 0.101 | 1 |
| tr_meas | 5.54e-06 % | 1 % |
| slave_tau | 1.99 % | 5 % |

Failed runs: none.

### dfrtp_1: master

The master's sweeps hold CLK high through every run, so the slave passes the master's level on and only the master resolves. They run, and are read, as the static latches' sweeps are, and rows tr_predict and tr_meas come from them alone.

| C_L [fF] | D | Tc [ps] | tr0 [ps] | tau right [ps] | tau left [ps] | T0 right [ps] | T0 left [ps] | T0 [ps] | floor right [s] | floor left [s] | fit_limit [s] | points right / left | worst check error | tr against .meas [%] | time [s] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.42157 | rise | 19.39 | 245.9 | 44.84 | no window | 847.5 | 0 | 847.5 | 1e-22 | none | 1e-20 | 15 / 0 | 0.041 | 5.5e-06 | 85.8 |
| 3.42157 | fall | 63.02 | 232.6 | 43.93 | no window | 1391 | 0 | 1391 | 1e-22 | none | 1e-20 | 16 / 0 | 0.101 | 1.3e-06 | 82.6 |

![tr against Delta T, sky130_fd_sc_hd__dfrtp_1 master](skew_sky130_fd_sc_hd__dfrtp_1.png)

![check skew errors, sky130_fd_sc_hd__dfrtp_1 master](checks_sky130_fd_sc_hd__dfrtp_1.png)

The histogram holds the 16 check skews of 2 sweeps, as shares of their allowance.

At 3.42157 fF with D rising, the left side has no window; at 3.42157 fF with D falling, the left side has no window. None of the runs of such a side at fit_limit or above moves the output, so its T0 is 0.

The master's tau (the mean of its sides) and T0 (their sum) of each sweep, and the means over D rising and falling that the MTBF below takes:

| C_L [fF] | D | tau [ps] | T0 [ps] |
|---|---|---|---|
| 3.42157 | rise | 44.84 | 847.5 |
| 3.42157 | fall | 43.93 | 1391 |
| 3.42157 | mean | 44.38 | 1119 |

### sky130_fd_sc_hd__dfrtp_1: hold loop (master)

The hold loop's small-signal model at each load gives tau and tau_s (its slowest stable root), and ngspice's `.pz` of the loaded cell gives tau again. Two transients of the whole cell started at V_M +- 0.1 uV part at the saddle tau, and each run fitted on its own gives the growth with the forced node rising and falling; where those two differ, the loop's growth depends on its direction and no single tau describes both sides. Past the deepest metastable run above the fit limit, a side's window is carried from its last local slope s_d toward the model's tau at the rate of tau_s; W is that window at the settling time named.

| load (fF) | model tau (ps) | .pz tau (ps) | model - .pz (%) | saddle tau (ps) | saddle - model (%) | node rising, falling (ps) | tau_s (ns) |
|---|---|---|---|---|---|---|---|
| 3.42157 | 46.188 | 46.19 | +0.007 | 46.084 | -0.226 | 46.202, 45.969 | 1.211 |

| load (fF) | D | side | fitted tau (ps) | s_d (ps) | model tau (ps) | fit - model (%) | s_d - model (%) | t_d (ns) | W at 2.5 ns (s) | W at 5 ns (s) | restarted slope (ps) | W at 2.5 ns, anchored over restarted (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.42157 | rise | right | 44.84 | 45.19 | 46.188 | -2.92 | -2.15 | 1.078 | 9.05e-34 | 2.41e-57 | 45.58 | +5.58 |
| 3.42157 | rise | left | no window | - | 46.188 | - | - | - | - | - | - | - |
| 3.42157 | fall | right | 43.93 | 44.69 | 46.188 | -4.90 | -3.25 | 1.080 | 7.59e-34 | 1.86e-57 | 45.1 | +13.73 |
| 3.42157 | fall | left | no window | - | 46.188 | - | - | - | - | - | - | - |

The restarted runs (row window_deep) are read from build/runs/tt/sky130_fd_sc_hd__dfrtp_1/skew/deep. Their slope is -d tr / d ln Delta T over every stage's runs on the side's own level.

![local slopes, sky130_fd_sc_hd__dfrtp_1](slopes_sky130_fd_sc_hd__dfrtp_1.png)

Each point is the slope between a metastable run and the next one above it, placed at the deeper run. Where a side's points still climb or fall at the fit limit, its fit is not the loop's tau, and the window past the deepest run bends toward the model's line. A cross is the slope between two neighbouring restarted runs of one stage, at Delta T_equiv.

### dfrtp_1: slave

The slave's tau comes twice. The small-signal model of its loop in hold (CLK low), with the flop's load on Q, gives one. The other is the mean over sides and D directions of the sweeps whose CLK falls 200 ps after the closing edge, while the master still hangs. Row slave_tau takes the worst difference between them. The slave sweeps' check skews and .meas are shown below but judge nothing.

| C_L [fF] | tau of the model [ps] | tau rise [ps] | tau fall [ps] | tau of the sweeps [ps] | difference [%] |
|---|---|---|---|---|---|
| 3.42157 | 51.9 | 51.87 | 54 | 52.93 | 1.99 |

| C_L [fF] | D | Tc [ps] | tr0 [ps] | tau right [ps] | tau left [ps] | T0 right [ps] | T0 left [ps] | T0 [ps] | floor right [s] | floor left [s] | fit_limit [s] | points right / left | worst check error | tr against .meas [%] | time [s] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.42157 | rise | 19.69 | 45.98 | 48.88 | 54.86 | 1.837 | 0.1827 | 2.02 | 1e-23 | 1e-23 | 1e-21 | 17 / 13 | 0.222 | 9.4e-06 | 78.9 |
| 3.42157 | fall | 63.33 | 32.25 | 51.23 | 56.76 | 4.714 | 0.3953 | 5.109 | 3.2e-24 | 1e-24 | 3.2e-22 | 19 / 12 | 1.67 | 5.3e-06 | 86.5 |

![tr against Delta T, sky130_fd_sc_hd__dfrtp_1 slave](slave_sky130_fd_sc_hd__dfrtp_1.png)

## Latch MTBF

MTBF = 1 / (f_D f_CK Delta T(tr)), where Delta T(tr) is the width of the window that a resolving time tr leaves, and tr = 1 / (2 f_CK) - t_S (Analysis of Metastable Operation in a CMOS Dynamic D-Latch, section 5, equations 11 and 12). Here the data toggles at 1/16 of the clock and t_S = 0.5 ns. Each cell takes the formula of its mode:

| mode | cells | formula | basis |
|---|---|---|---|
| static latch | foldscan_dlatch, sky130_fd_sc_hd__dlxtp_1 | Delta T(tr) = the sum over the window's sides of T0 exp(-tr / tau), the mean of D rising and falling (T0 and tau window) | section 5, equations 11 to 13 |
| dynamic latch | foldscan_dlatchdyn | Delta T(tr) = TC2 - TC1 + A exp(-tr / tau), the mean of D rising and falling, never below TC2 - TC1 however long tr | section 5, equations 14 and 18 |
| flop | sky130_fd_sc_hd__dfrtp_1 | MTBF = exp(T_high / tau_master + (T_low - t_S) / tau_slave) / (T0 f_CK f_D), T_high = T_low = 1 / (2 f_CK) | the master resolves while CLK is high and the slave while it is low, less the setup |

Each cell is taken at up to three of its characterised loads (the first, middle and last), with each side's fit inside its swept range and its window carried past its deepest run, as `foldscan mtbf` takes them. A clock whose tr falls short of a side's shortest swept tr has no point, and a load between the characterised ones takes ln Delta T + tr / tau against ln load, tau the hold loop model's. The flop's T0 and tau_master are the means over D rising and falling of its master's fits, and tau_slave is the slave loop's small-signal model at the same load. A load where a sweep or the slave's model failed has no curve. The paper's static latch (T0 = 3.9576 ns, tau = 0.18392 ns, section 5) and its dynamic latch (TC1 = 0.05722 ns, TC2 = 0.11655 ns, A = 0.59903 ns, tau = 0.15014 ns, section 4) are drawn in black as references for the shape of the curves.

![MTBF against clock frequency](mtbf.png)

| latch and load | MTBF at 100 MHz [s] | MTBF at 200 MHz [s] |
|---|---|---|
| foldscan_dlatch, 0.5 fF | 1.67e+58 | 6.37e+22 |
| foldscan_dlatch, 8.95062 fF | 2.29e+31 | 3.6e+10 |
| foldscan_dlatch, 23.4143 fF | none: foldscan_dlatch: 23.4143 fF lies outside the characterised loads, 0.5 to 23.4143 fF | none: foldscan_dlatch: 23.4143 fF lies outside the characterised loads, 0.5 to 23.4143 fF |
| sky130_fd_sc_hd__dlxtp_1, 0.5 fF | 1.55e+39 | 2e+14 |
| sky130_fd_sc_hd__dlxtp_1, 23.4143 fF | none: sky130_fd_sc_hd__dlxtp_1: 23.4143 fF lies outside the characterised loads, 0.5 to 23.4143 fF | none: sky130_fd_sc_hd__dlxtp_1: 23.4143 fF lies outside the characterised loads, 0.5 to 23.4143 fF |
| foldscan_dlatchdyn, 3.42157 fF | 0.000301 | 7.53e-05 |
| sky130_fd_sc_hd__dfrtp_1, 3.42157 fF | 5.43e+80 | 5.63e+34 |
| the paper's static latch | 1.71e+04 | 0.00534 |
| the paper's dynamic latch | 2.7e-05 | 6.74e-06 |

The resolving time tr of a latch is 4.5 ns at 100 MHz and 2 ns at 200 MHz. A flop's master resolves for T_high and its slave for T_low - t_S, 5 ns and 4.5 ns at 100 MHz and 2.5 ns and 2 ns at 200 MHz.

## Liberty (tt)

From build/lib/tt/liberty.json, written at git commit 42b2080, and signoff's build/signoff/NAME/report.json for NAME in foldscan, kitcells.

| library | cells |
|---|---|
| foldscan_tt_025C_1v80 | foldscan_schmitt6, foldscan_schmittloop, foldscan_schmittadj, foldscan_dlatch, foldscan_dlatchdyn |
| foldscan_kit_tt_025C_1v80 | sky130_fd_sc_hd__dlxtp_1 |

### Liberty run time

Wall time of each characterisation job in seconds, beside the study's time for the same cell: that of the study file its metastability attributes come from, a Schmitt trigger's steps or a latch's skew sweeps and hold model summed. The power column sums a cell's capacitance, leakage and internal power jobs, and a constraint column the jobs of that table at each Q load.

| cell | nldm/A | nldm/D | nldm/GATE | power | constraint/hold/fall | constraint/hold/rise | constraint/pulse | constraint/setup/fall | constraint/setup/rise | Liberty total | study |
|---|---|---|---|---|---|---|---|---|---|---|---|
| foldscan_schmitt6 | 14.4 | - | - | 4.5 | - | - | - | - | - | 18.9 | 48.1 |
| foldscan_schmittloop | 7.5 | - | - | 4.2 | - | - | - | - | - | 11.7 | 53.5 |
| foldscan_schmittadj | 16.2 | - | - | 5.2 | - | - | - | - | - | 21.4 | 52.0 |
| foldscan_dlatch | - | 9.3 | 38.0 | 35.8 | 85.3 | 85.5 | 79.7 | 83.9 | 85.9 | 503.4 | 756.9 |
| foldscan_dlatchdyn | - | 6.8 | 38.6 | 28.8 | 13.5 | 12.7 | 11.0 | 13.9 | 18.6 | 144.0 | 50.4 |
| sky130_fd_sc_hd__dlxtp_1 | - | 11.5 | 25.5 | 47.3 | 20.5 | 20.3 | 22.9 | 18.0 | 18.7 | 184.9 | 202.7 |
| total |  |  |  |  |  |  |  |  |  | 884.3 | 1163.6 |

The jobs run in parallel, so their sum is the work done; the run from the first job's start to the last one's end took 132.1 s. A study shown as - has no file in build/study/tt, and the total leaves it out.

### Delay and transition tables

Each map is one table of one arc over its slew and load grid. A grid cell's colour is our own run at its midpoint against the table's bilinear interpolation there, as a share of the allowance, the larger of 5 % of the run and 2 ps. These midpoints are the last pass's: where a midpoint missed by more than 0.5 of the allowance, the midpoints of its two intervals were added to the axes and the grid run again, for at most 3 passes.

The marks are signoff's independent re-simulation of the written Liberty at a few points, circles at grid points and diamonds between them, each labelled with the table's error against signoff's ngspice run as a share of the same allowance; where signoff's first and last crossings differ, the one further from the table counts.

| cell | arc | slews x loads | worst midpoint | in | midpoints over 0.5 | signoff points | worst signoff point |
|---|---|---|---|---|---|---|---|
| foldscan_schmitt6 | A | 12 x 14 | 0.366 | fall_transition | 0 | 8 | 0.189 |
| foldscan_schmittloop | A | 8 x 9 | 0.466 | rise_transition | 0 | 8 | 0.224 |
| foldscan_schmittadj | A | 12 x 14 | 0.366 | fall_transition | 0 | 8 | 0.052 |
| foldscan_dlatch | D | 7 x 7 | 0.360 | cell_fall | 0 | 8 | 0.058 |
| foldscan_dlatch | GATE | 8 x 10 | 0.441 | cell_fall | 0 | 8 | 0.280 |
| foldscan_dlatchdyn | D | 7 x 7 | 0.406 | cell_rise | 0 | 8 | 0.098 |
| foldscan_dlatchdyn | GATE | 11 x 12 | 0.424 | cell_rise | 0 | 8 | 0.157 |
| sky130_fd_sc_hd__dlxtp_1 | D | 7 x 7 | 0.280 | cell_rise | 0 | 8 | 0.349 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | 7 x 7 | 0.441 | cell_fall | 0 | 8 | 0.122 |

![Midpoint errors of foldscan_schmitt6's tables](liberty_foldscan_schmitt6.png)

![Midpoint errors of foldscan_schmittloop's tables](liberty_foldscan_schmittloop.png)

![Midpoint errors of foldscan_schmittadj's tables](liberty_foldscan_schmittadj.png)

![Midpoint errors of foldscan_dlatch's tables](liberty_foldscan_dlatch.png)

![Midpoint errors of foldscan_dlatchdyn's tables](liberty_foldscan_dlatchdyn.png)

![Midpoint errors of sky130_fd_sc_hd__dlxtp_1's tables](liberty_sky130_fd_sc_hd__dlxtp_1.png)

### sky130_fd_sc_hd__dlxtp_1 against the kit's tables

Our tables against the kit's own at the kit's 7 x 7 index points, (ours - kit's) / kit's. The kit's tables come from extracted layouts and ours from the plain netlist; ours are the shorter in 324 of the 392 entries.

| table | median abs. error [%] | worst [%] | ours shorter |
|---|---|---|---|
| Q/D/cell_rise | 23.2 | -40.3 | 43 of 49 |
| Q/D/cell_fall | 18.7 | -29.3 | 49 of 49 |
| Q/D/rise_transition | 12.4 | -37.3 | 21 of 49 |
| Q/D/fall_transition | 15.0 | -36.8 | 49 of 49 |
| Q/GATE/cell_rise | 25.4 | -41.8 | 43 of 49 |
| Q/GATE/cell_fall | 34.3 | -48.7 | 49 of 49 |
| Q/GATE/rise_transition | 12.4 | -36.6 | 21 of 49 |
| Q/GATE/fall_transition | 15.1 | -36.6 | 49 of 49 |

The median abs. error over all 392 entries is 19.17 %. Signoff's reference check reports 19.17 % (kit_median_error_tt_plain_pct).

![sky130_fd_sc_hd__dlxtp_1 against the kit's tables](kit_sky130_fd_sc_hd__dlxtp_1.png)

### Capacitance, leakage and attributes

| cell | pin | capacitance [fF] | rise [fF] | fall [fF] |
|---|---|---|---|---|
| foldscan_schmitt6 | A | 6.313 | 6.695 | 5.932 |
| foldscan_schmittloop | A | 2.915 | 2.943 | 2.887 |
| foldscan_schmittadj | A | 6.39 | 6.848 | 5.932 |
| foldscan_dlatch | D | 1.762 | 1.788 | 1.736 |
| foldscan_dlatch | GATE | 2.391 | 2.477 | 2.305 |
| foldscan_dlatchdyn | D | 1.762 | 1.788 | 1.736 |
| foldscan_dlatchdyn | GATE | 2.081 | 2.159 | 2.004 |
| sky130_fd_sc_hd__dlxtp_1 | D | 1.241 | 1.319 | 1.163 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | 1.216 | 1.277 | 1.156 |

Leakage by state:

| cell | when | leakage [pW] |
|---|---|---|
| foldscan_schmitt6 | A | 260 |
| foldscan_schmitt6 | !A | 504.8 |
| foldscan_schmittloop | A | 998 |
| foldscan_schmittloop | !A | 1451 |
| foldscan_schmittadj | A | 260 |
| foldscan_schmittadj | !A | 504.8 |
| foldscan_dlatch | D&GATE&Q | 1391 |
| foldscan_dlatch | D&!GATE&Q | 1011 |
| foldscan_dlatch | D&!GATE&!Q | 1034 |
| foldscan_dlatch | !D&GATE&!Q | 1599 |
| foldscan_dlatch | !D&!GATE&Q | 1237 |
| foldscan_dlatch | !D&!GATE&!Q | 1218 |
| foldscan_dlatchdyn | D&GATE&!Q_N | 1391 |
| foldscan_dlatchdyn | D&!GATE&Q_N | 531.2 |
| foldscan_dlatchdyn | D&!GATE&!Q_N | 445.8 |
| foldscan_dlatchdyn | !D&GATE&Q_N | 1090 |
| foldscan_dlatchdyn | !D&!GATE&Q_N | 728.7 |
| foldscan_dlatchdyn | !D&!GATE&!Q_N | 1156 |
| sky130_fd_sc_hd__dlxtp_1 | D&GATE&Q | 8.383 |
| sky130_fd_sc_hd__dlxtp_1 | !D&!GATE&!Q | 9.981 |
| sky130_fd_sc_hd__dlxtp_1 | !D&GATE&!Q | 9.941 |
| sky130_fd_sc_hd__dlxtp_1 | D&!GATE&Q | 8.396 |
| sky130_fd_sc_hd__dlxtp_1 | D&!GATE&!Q | 12.51 |
| sky130_fd_sc_hd__dlxtp_1 | !D&!GATE&Q | 5.918 |

Metastability attributes, written in the library's units and shown here in ps, fF and V:

foldscan_schmitt6:

| attribute | value | unit |
|---|---|---|
| hysteresis_vl | 0.688 | V |
| hysteresis_vh | 1.087 | V |
| metastability_load | 2 | fF |
| metastability_tau_min | 100.5 | ps |
| metastability_tau_max | 1702 | ps |

foldscan_schmittloop:

| attribute | value | unit |
|---|---|---|
| hysteresis_vl | 0.346 | V |
| hysteresis_vh | 1.165 | V |
| metastability_load | 2 | fF |
| metastability_tau_min | 29.38 | ps |
| metastability_tau_max | 369.6 | ps |

foldscan_schmittadj:

| attribute | value | unit |
|---|---|---|
| hysteresis_vl | 0.688 | V |
| hysteresis_vh | 1.046 | V |
| metastability_load | 2 | fF |
| metastability_tau_min | 108.7 | ps |
| metastability_tau_max | 1575 | ps |

foldscan_dlatch, by load:

| n | metastability_load [fF] | metastability_window [ps] |
|---|---|---|
| 1 | 0.5 | 23.38 |
| 2 | 1.308 | 23.39 |
| 3 | 3.422 | 20.37 |
| 4 | 8.951 | 19.88 |
| 5 | 12 | 24.85 |
| 6 | 23.41 | 40.44 |

foldscan_dlatchdyn:

| attribute | value | unit |
|---|---|---|
| metastability_load | 3.422 | fF |
| metastability_tc1 | 70.18 | ps |
| metastability_tc2 | 75.49 | ps |
| metastability_t0 | 18.37 | ps |
| metastability_tau | 86.18 | ps |
| metastability_window | 22.71 | ps |

sky130_fd_sc_hd__dlxtp_1, by load:

| n | metastability_load [fF] | metastability_tau [ps] | metastability_tau_s [ps] | metastability_t0 [ps] | metastability_settle [ps] | metastability_window [ps] |
|---|---|---|---|---|---|---|
| 1 | 0.5 | 44.7 | 127.7 | 54 | 1083 | 9.929 |
| 2 | 23.41 | 40.79 | 2775 | 1.609e+04 | 1.855e+04 | 283.3 |

### Signoff's arcs check

Items passed of those checked at tt, by kind:

| signoff | arcs check | delay | slew | capacitance | leakage | energy | setup | hold | pulse |
|---|---|---|---|---|---|---|---|---|---|
| foldscan | pass | 28 of 28 | 28 of 28 | 7 of 7 | 15 of 15 | 9 of 9 | 4 of 4 | 4 of 4 | 2 of 2 |
| kitcells | pass | 8 of 8 | 8 of 8 | 2 of 2 | 4 of 4 | 3 of 3 | 2 of 2 | 2 of 2 | 1 of 1 |

Its notes:

- foldscan: leakage was not compared in states that the DC operating point loses: foldscan_dlatchdyn
- foldscan: compared only roughly, so a tighter bound is the project's to prove: setup, hold, pulse, capacitance, leakage, energy
- kitcells: not simulated, as the lib lacks them (the check liberty fails on that): sky130_fd_sc_hd__dfrtp_1/tt
- kitcells: compared only roughly, so a tighter bound is the project's to prove: setup, hold, pulse, capacitance, leakage, energy

## Synchroniser

build/synth/sync2.v holds 4 foldscan_dlatch (build/synth/sync2.stat).

build/synth/sync2_kit.v holds 4 sky130_fd_sc_hd__dlxtp_1 (build/synth/sync2_kit.stat).

build/synth/sync2.v on foldscan_dlatch: each path's delay runs from its launching latch's clock pin to the endpoint, at a period of 1 ns (`make paths`, build/sta/paths_sync2/paths.json):

| endpoint | edge | launched by | OpenSTA [ps] | ngspice [ps] | error [%] |
|---|---|---|---|---|---|
| stage1_slave_latch/D | rise | stage1_master_latch | 109.60 | 109.36 | +0.22 |
| stage1_slave_latch/D | fall | stage1_master_latch | 81.80 | 81.29 | +0.63 |
| stage2_master_latch/D | rise | stage1_slave_latch | 109.60 | 109.36 | +0.22 |
| stage2_master_latch/D | fall | stage1_slave_latch | 81.76 | 81.28 | +0.59 |
| stage2_slave_latch/D | rise | stage2_master_latch | 109.60 | 109.36 | +0.22 |
| stage2_slave_latch/D | fall | stage2_master_latch | 81.80 | 81.28 | +0.64 |
| Q | rise | stage2_slave_latch | 107.80 | 107.82 | -0.02 |
| Q | fall | stage2_slave_latch | 80.50 | 80.64 | -0.17 |

The worst error is 0.635 %. The paths from the input port D have no cell delay and are not compared.

build/synth/sync2_kit.v on sky130_fd_sc_hd__dlxtp_1: each path's delay runs from its launching latch's clock pin to the endpoint, at a period of 1 ns (`make paths`, build/sta/paths_sync2_kit/paths.json):

| endpoint | edge | launched by | OpenSTA [ps] | ngspice [ps] | error [%] |
|---|---|---|---|---|---|
| stage1_slave_latch/D | rise | stage1_master_latch | 207.40 | 205.55 | +0.90 |
| stage1_slave_latch/D | fall | stage1_master_latch | 165.20 | 164.76 | +0.27 |
| stage2_master_latch/D | rise | stage1_slave_latch | 207.40 | 206.05 | +0.65 |
| stage2_master_latch/D | fall | stage1_slave_latch | 165.20 | 164.75 | +0.27 |
| stage2_slave_latch/D | rise | stage2_master_latch | 207.40 | 206.06 | +0.65 |
| stage2_slave_latch/D | fall | stage2_master_latch | 165.20 | 164.75 | +0.27 |
| Q | rise | stage2_slave_latch | 208.90 | 209.20 | -0.14 |
| Q | fall | stage2_slave_latch | 167.10 | 167.54 | -0.26 |

The worst error is 0.901 %. The paths from the input port D have no cell delay and are not compared.

