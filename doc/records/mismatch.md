# VREF mismatch

VREF is read from the mismatch bench's operating point after a 300 us power-up, one run a sample with fixed seeds. Sigma is the sample sigma (n - 1), as signoff states it, and each sigma/mean is checked against signoff's own figure. The specification's limit is sigma/mean of at most 1.5%.

## Runs

| Run | Command | Started (UTC) | Wall time | Exit status |
|---|---|---|---|---|
| tt | `signoff sim doc/records/crossings.toml mismatch --corner tt --samples 300 -j 8 --out build/records/mismatch_tt` | 2026-12-25T17:26:47Z | 26.1 min | 0 |
| slow | `signoff sim doc/records/crossings.toml mismatch --corner slow --samples 30 -j 8 --out build/records/mismatch_slow` | 2026-12-25T17:52:56Z | 4.3 min | 0 |
| fast | `signoff sim doc/records/crossings.toml mismatch --corner fast --samples 30 -j 8 --out build/records/mismatch_fast` | 2026-12-25T17:57:12Z | 2.1 min | 0 |

Netlists, as signoff prints them:

- tt: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)
- slow: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)
- fast: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)

## Figures

| Where | Samples | Mean VREF (V) | Sigma (mV) | Sigma/mean | Least (V) | Greatest (V) | Limit | Result |
|---|---|---|---|---|---|---|---|---|
| tt rsel=0 | 300 of 300 | 1.50014 | 8.744 | 0.583% | 1.47556 | 1.5232 | 1.5% | PASS |
| tt rsel=1 | 300 of 300 | 2.0002 | 12.416 | 0.621% | 1.96755 | 2.03473 | 1.5% | PASS |
| slow rsel=0 | 30 of 30 | 1.50661 | 8.115 | 0.539% | 1.49188 | 1.52244 | 1.5% | PASS |
| slow rsel=1 | 30 of 30 | 2.00905 | 12.375 | 0.616% | 1.98561 | 2.03254 | 1.5% | PASS |
| fast rsel=0 | 30 of 30 | 1.49475 | 10.848 | 0.726% | 1.47463 | 1.5133 | 1.5% | PASS |
| fast rsel=1 | 30 of 30 | 1.99311 | 15.888 | 0.797% | 1.96307 | 2.02076 | 1.5% | PASS |

## Misses

None. Every figure above meets its limit.

## signoff's own lines

Row verdicts and messages as signoff printed them.

tt:

```
row mismatch, met on the schematic: 0.006207594 fraction (at most 0.015) at tt rsel=1, sigma/mean of 300 samples; 2 values from 0.0058289 to 0.0062076
row mismatch_vref, met on the schematic: 1.475563 V (at least 0) at tt rsel=0 sample 100; 600 values from 1.4756 to 2.0347
```

slow:

```
row mismatch, met on the schematic: 0.006159524 fraction (at most 0.015) at slow rsel=1, sigma/mean of 30 samples; 2 values from 0.0053866 to 0.0061595
row mismatch_vref, met on the schematic: 1.491876 V (at least 0) at slow rsel=0 sample 1; 60 values from 1.4919 to 2.0325
```

fast:

```
row mismatch, met on the schematic: 0.007971571 fraction (at most 0.015) at fast rsel=1, sigma/mean of 30 samples; 2 values from 0.0072575 to 0.0079716
row mismatch_vref, met on the schematic: 1.474626 V (at least 0) at fast rsel=0 sample 15; 60 values from 1.4746 to 2.0208
```
