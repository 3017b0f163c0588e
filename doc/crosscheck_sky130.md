# Equations against ngspice on SKY130

Written by `bomsen crosscheck --kit sky130 --corner tt --corner slow_hot --sizings tests/cases/crosscheck_sizings.toml --report doc/crosscheck_sky130.md` at commit cd6f98f on 2026-12-23 22:20 UTC, on the schematic netlists, with one ngspice thread per run.
The predicted column is the tool's form of each equation and the only one held to the tolerance.
The thesis column evaluates the thesis's own expression on the same operating-point values.

## block

The committed block (xschem/sky130).

tt: M1 v(DS) 0.487 V against v(DSAT) 0.090 V, M2 v(DS) 0.595 V against v(DSAT) 0.093 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 12.78 | 12.18 | 12.55 | +0.23 dB | 1 dB | ok |
| f_low_khz | 114.6 | 138.4 | 113.9 | 1.006 | 25% | ok |
| f_high_mhz | 660.2 | 653.6 | 629.2 | 1.049 | 25% | ok |
| noise_M1_uv2 | 0.06274 | 0.01129 | 0.07976 | 0.787 | 30% | ok |
| noise_M2_uv2 | 53.89 | 28.81 | 60.07 | 0.897 | 30% | ok |
| noise_R2_uv2 | 17.37 | 7.35 | 18.28 | 0.950 | 30% | ok |
| noise_M1_M2_R2_uv2 | 71.32 | 36.17 | 78.43 | 0.909 | 20% | ok |

slow_hot: M1 v(DS) 0.266 V against v(DSAT) 0.132 V, M2 v(DS) 0.510 V against v(DSAT) 0.124 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 13.74 | 13.07 | 13.52 | +0.23 dB | 1 dB | ok |
| f_low_khz | 97.69 | 115.9 | 95.88 | 1.019 | 25% | ok |
| f_high_mhz | 507 | 503.4 | 485.1 | 1.045 | 25% | ok |
| noise_M1_uv2 | 0.07294 | 0.0137 | 0.09169 | 0.796 | 30% | ok |
| noise_M2_uv2 | 85.54 | 38.8 | 93.49 | 0.915 | 30% | ok |
| noise_R2_uv2 | 22.2 | 8.111 | 23.32 | 0.952 | 30% | ok |
| noise_M1_M2_R2_uv2 | 107.8 | 46.92 | 116.9 | 0.922 | 20% | ok |

## candidate51

Candidate 51 of the random-sampler search: M2 at 0.46 and R2 at 0.5 times the block's (more units in parallel).

| M1.mult | M2.mult | R2.mult | R1.count | C1.MF | C2.MF | gm.RB.L | bench.idac_set | bench.nominal_n |
|---|---|---|---|---|---|---|---|---|
| 24 | 66 | 12 | 8 | 11 | 22 | 87.435 | 5.03125e-05 | 96 |

tt: M1 v(DS) 0.680 V against v(DSAT) 0.103 V, M2 v(DS) 0.491 V against v(DSAT) 0.148 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 6.81 | 6.236 | 6.559 | +0.25 dB | 1 dB | ok |
| f_low_khz | 105.3 | 128.6 | 105.1 | 1.002 | 25% | ok |
| f_high_mhz | 1265 | 1244 | 1223 | 1.034 | 25% | ok |
| noise_M1_uv2 | 0.09629 | 0.031 | 0.1228 | 0.784 | 30% | ok |
| noise_M2_uv2 | 73.58 | 39.53 | 83.38 | 0.882 | 30% | ok |
| noise_R2_uv2 | 34.37 | 14.7 | 36.43 | 0.943 | 30% | ok |
| noise_M1_M2_R2_uv2 | 108 | 54.27 | 119.9 | 0.901 | 20% | ok |

slow_hot: M1 v(DS) 0.481 V against v(DSAT) 0.151 V, M2 v(DS) 0.412 V against v(DSAT) 0.199 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 7.767 | 7.118 | 7.515 | +0.25 dB | 1 dB | ok |
| f_low_khz | 90.83 | 108.8 | 89.3 | 1.017 | 25% | ok |
| f_high_mhz | 1021 | 1008 | 995.3 | 1.026 | 25% | ok |
| noise_M1_uv2 | 0.1575 | 0.06045 | 0.1955 | 0.806 | 30% | ok |
| noise_M2_uv2 | 106.8 | 48.69 | 117 | 0.913 | 30% | ok |
| noise_R2_uv2 | 43.96 | 16.22 | 46.53 | 0.945 | 30% | ok |
| noise_M1_M2_R2_uv2 | 151 | 64.97 | 163.7 | 0.922 | 20% | ok |

## candidate138

Candidate 138 of the random-sampler search: M2 at 2.09 and R2 at twice the block's resistance (half the units).

| M1.mult | M2.mult | R2.mult | R1.count | C1.MF | C2.MF | gm.RB.L | bench.idac_set | bench.nominal_n |
|---|---|---|---|---|---|---|---|---|
| 39 | 299 | 3 | 38 | 30 | 18 | 72.17 | 2.19298e-05 | 114 |

tt: M1 v(DS) 0.206 V against v(DSAT) 0.081 V, M2 v(DS) 0.515 V against v(DSAT) 0.069 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 18.7 | 18.07 | 18.26 | +0.44 dB | 1 dB | ok |
| f_low_khz | 159.8 | 202.1 | 156.3 | 1.022 | 25% | ok |
| f_high_mhz | 289.6 | 288.1 | 260.9 | 1.110 | 25% | ok |
| noise_M1_uv2 | 0.09998 | 0.007847 | 0.1362 | 0.734 | 30% | ok |
| noise_M2_uv2 | 43.32 | 22.63 | 51.9 | 0.835 | 30% | ok |
| noise_R2_uv2 | 8.902 | 3.675 | 9.662 | 0.921 | 30% | ok |
| noise_M1_M2_R2_uv2 | 52.32 | 26.31 | 61.7 | 0.848 | 20% | ok |

slow_hot: M1 v(DS) 0.023 V against v(DSAT) 0.200 V, M2 v(DS) 0.319 V against v(DSAT) 0.092 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 19.57 | 18.86 | 17.7 | +1.88 dB | 1 dB | outside tolerance |
| f_low_khz | 9.179 | 11.33 | 5.846 | 1.570 | 25% | outside tolerance |
| f_high_mhz | 186.9 | 186.4 | 112.2 | 1.666 | 25% | outside tolerance |
| noise_M1_uv2 | 0.01606 | 0.1505 | 0.02905 | 0.553 | 30% | outside tolerance |
| noise_M2_uv2 | 72.12 | 31.32 | 83.5 | 0.864 | 30% | ok |
| noise_R2_uv2 | 11.6 | 4.056 | 12.39 | 0.936 | 30% | ok |
| noise_M1_M2_R2_uv2 | 83.74 | 35.53 | 95.92 | 0.873 | 20% | ok |

