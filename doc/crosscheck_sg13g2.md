# Equations against ngspice on SG13G2

Written by `bomsen crosscheck --kit sg13g2 --corner tt --corner slow_hot --deck tests/fixtures/sg13g2_first_cut.sp --report doc/crosscheck_sg13g2.md` at commit d7c3092 on 2026-12-23 23:06 UTC, on benches written from tests/fixtures/sg13g2_first_cut.sp, with one ngspice thread per run.
The predicted column is the tool's form of each equation and the only one held to the tolerance.
The thesis column evaluates the thesis's own expression on the same operating-point values.

## sg13g2_first_cut

A flat deck from elsewhere, its models, temperature, supply and control block replaced.

tt: M1 v(DS) 0.486 V against v(DSAT) 0.148 V, M2 v(DS) 0.206 V against v(DSAT) 0.128 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 10.27 | 9.91 | 9.922 | +0.34 dB | 1 dB | ok |
| f_low_khz | 149.1 | 166 | 136 | 1.096 | 25% | ok |
| f_high_mhz | 1017 | 1006 | 914 | 1.113 | 25% | ok |
| noise_M1_uv2 | 0.1753 | 0.07589 | 0.2038 | 0.860 | 30% | ok |
| noise_M2_uv2 | 18.06 | 8.886 | 16.84 | 1.073 | 30% | ok |
| noise_R2_uv2 | 23.15 | 9.846 | 24.25 | 0.955 | 30% | ok |
| noise_M1_M2_R2_uv2 | 41.39 | 18.81 | 41.29 | 1.002 | 20% | ok |

slow_hot: M1 v(DS) 0.392 V against v(DSAT) 0.170 V, M2 v(DS) 0.210 V against v(DSAT) 0.159 V.

| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |
|---|---|---|---|---|---|---|
| gain_db | 9.366 | 8.905 | 9.001 | +0.37 dB | 1 dB | ok |
| f_low_khz | 133.4 | 147.9 | 119.4 | 1.117 | 25% | ok |
| f_high_mhz | 957 | 945.6 | 854.3 | 1.120 | 25% | ok |
| noise_M1_uv2 | 0.342 | 0.1379 | 0.3959 | 0.864 | 30% | ok |
| noise_M2_uv2 | 31.75 | 12.65 | 28.66 | 1.108 | 30% | ok |
| noise_R2_uv2 | 37.78 | 13.06 | 39.43 | 0.958 | 30% | ok |
| noise_M1_M2_R2_uv2 | 69.88 | 25.85 | 68.48 | 1.020 | 20% | ok |

