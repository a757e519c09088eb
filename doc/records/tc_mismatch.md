# Temperature coefficient over mismatch

The tc bench (-20 to 80 C in 10 C steps, and 85 C) is run once for each mismatch sample, with the sample's draws held over the whole sweep. Every sample must meet the specification's box TC of at most 60 ppm/C.

## Runs

| Run | Command | Started (UTC) | Wall time | Exit status |
|---|---|---|---|---|
| slow | `signoff sim doc/records/crossings.toml tc_samples --corner slow --samples 30 -j 8 --out build/records/tc_mismatch_slow` | 2026-12-25T16:33:11Z | 12.7 min | 1 (failed or missed) |
| fast | `signoff sim doc/records/crossings.toml tc_samples --corner fast --samples 30 -j 8 --out build/records/tc_mismatch_fast` | 2026-12-25T16:45:52Z | 7.3 min | 0 |

Netlists, as signoff prints them:

- slow: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: none (no values))
- fast: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)

## Worst sample

| Where | Samples | Worst TC (ppm/C) | Worst sample | Mean | Sigma | Limit | Result |
|---|---|---|---|---|---|---|---|
| slow rsel=1 | 29 of 30 | 59.98 | 9 | 26.51 | 16.22 | 60 | INCOMPLETE, samples 30 gave no TC, TC read from the run folder, as signoff left the row unmeasured |
| fast rsel=1 | 30 of 30 | 43.43 | 15 | 18.56 | 10.11 | 60 | PASS |

## Misses

- slow rsel=1: INCOMPLETE, samples 30 gave no TC, TC read from the run folder, as signoff left the row unmeasured

## Each sample (ppm/C)

| Sample | slow rsel=1 | fast rsel=1 |
|---|---|---|
| 1 | 10.28 PASS | 37.93 PASS |
| 2 | 21.80 PASS | 10.18 PASS |
| 3 | 23.44 PASS | 9.15 PASS |
| 4 | 26.49 PASS | 7.67 PASS |
| 5 | 43.07 PASS | 14.24 PASS |
| 6 | 11.61 PASS | 21.58 PASS |
| 7 | 47.75 PASS | 18.00 PASS |
| 8 | 37.14 PASS | 9.82 PASS |
| 9 | 59.98 PASS | 30.17 PASS |
| 10 | 31.96 PASS | 6.73 PASS |
| 11 | 24.55 PASS | 9.28 PASS |
| 12 | 39.74 PASS | 11.65 PASS |
| 13 | 7.05 PASS | 27.50 PASS |
| 14 | 53.47 PASS | 23.29 PASS |
| 15 | 13.51 PASS | 43.43 PASS |
| 16 | 56.80 PASS | 27.08 PASS |
| 17 | 8.26 PASS | 35.35 PASS |
| 18 | 20.90 PASS | 11.57 PASS |
| 19 | 10.18 PASS | 23.45 PASS |
| 20 | 13.32 PASS | 19.22 PASS |
| 21 | 46.67 PASS | 17.21 PASS |
| 22 | 17.09 PASS | 14.57 PASS |
| 23 | 36.91 PASS | 9.57 PASS |
| 24 | 35.25 PASS | 8.62 PASS |
| 25 | 6.05 PASS | 31.51 PASS |
| 26 | 13.55 PASS | 18.98 PASS |
| 27 | 7.11 PASS | 27.68 PASS |
| 28 | 20.39 PASS | 11.88 PASS |
| 29 | 24.43 PASS | 8.95 PASS |
| 30 | MISSING | 10.42 PASS |

## signoff's own lines

Row verdicts and messages as signoff printed them.

slow:

```
row tc_samples, not measured: 1 of 30 runs gave no value: at slow rsel=1 sample 30, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/records/tc_mismatch_slow/spec/tc_samples/slow_rsel_1_sample_30/run.log
```

fast:

```
row tc_samples, met on the schematic: 43.43161 ppm/C (at most 60) at fast rsel=1 sample 15; 30 values from 6.7253 to 43.432
```
