# Equations against ngspice on SG13G2

Written by `bomsen crosscheck --kit sg13g2 --corner tt --corner slow_hot --report doc/crosscheck_sg13g2_block.md --workdir build/crosscheck_sg13g2` at commit 9f9c645 on 2026-12-24 04:00 UTC, on the schematic netlists, with one ngspice thread per run.
The predicted column is the tool's form of each equation and the only one held to the tolerance.
The thesis column evaluates the thesis's own expression on the same operating-point values.

## block

The committed block (xschem/sg13g2).

tt: M1 v(DS) 0.494 V against v(DSAT) 0.132 V, M2 v(DS) 0.365 V against v(DSAT) 0.121 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 9.236 | 8.821 | 8.979 | +0.26 dB | 1 dB | ok |
| f_low_khz | 112.1 | 122.5 | 96.42 | 1.163 | 25% | ok |
| f_high_mhz | 600.8 | 597.9 | 554 | 1.085 | 25% | ok |
| noise_M1_uv2 | 0.1297 | 0.0329 | 0.149 | 0.870 | 30% | ok |
| noise_M2_uv2 | 22.42 | 8.855 | 21.11 | 1.062 | 30% | ok |
| noise_R2_uv2 | 28.86 | 10.02 | 29.83 | 0.967 | 30% | ok |
| noise_M1_M2_R2_uv2 | 51.41 | 18.9 | 51.09 | 1.006 | 20% | ok |

slow_hot: M1 v(DS) 0.344 V against v(DSAT) 0.156 V, M2 v(DS) 0.361 V against v(DSAT) 0.152 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 9.331 | 8.82 | 9.05 | +0.28 dB | 1 dB | ok |
| f_low_khz | 80.49 | 87.51 | 68.32 | 1.178 | 25% | ok |
| f_high_mhz | 525.5 | 523 | 477.3 | 1.101 | 25% | ok |
| noise_M1_uv2 | 0.2291 | 0.05684 | 0.2614 | 0.876 | 30% | ok |
| noise_M2_uv2 | 37.52 | 12.11 | 34.47 | 1.088 | 30% | ok |
| noise_R2_uv2 | 41.83 | 11.89 | 42.89 | 0.975 | 30% | ok |
| noise_M1_M2_R2_uv2 | 79.57 | 24.06 | 77.62 | 1.025 | 20% | ok |

