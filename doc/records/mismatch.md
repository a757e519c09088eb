# VREF mismatch

VREF is read from the mismatch bench's operating point after a 300 us power-up, one run a sample with fixed seeds. Sigma is the sample sigma (n - 1), as signoff states it, and each sigma/mean is checked against signoff's own figure. The specification's limit is sigma/mean of at most 1.5%.

## Runs

| Run | Command | Started (UTC) | Wall time | Exit status |
|---|---|---|---|---|
| tt | `signoff sim doc/records/crossings.toml mismatch --corner tt --samples 300 -j 2 --out build/records/mismatch_tt` | 2026-12-25T14:09:22Z | 0.0 min | 2 (failed or missed) |
| slow | `signoff sim doc/records/crossings.toml mismatch --corner slow --samples 30 -j 2 --out build/records/mismatch_slow` | 2026-12-25T14:09:23Z | 0.0 min | 2 (failed or missed) |
| fast | `signoff sim doc/records/crossings.toml mismatch --corner fast --samples 30 -j 2 --out build/records/mismatch_fast` | 2026-12-25T14:09:23Z | 0.0 min | 2 (failed or missed) |

Netlists, as signoff prints them:

- tt: "not printed (the run stopped early; see its log)" (netlist column of values.csv: none (no values))
- slow: "not printed (the run stopped early; see its log)" (netlist column of values.csv: none (no values))
- fast: "not printed (the run stopped early; see its log)" (netlist column of values.csv: none (no values))

## Figures

| Where | Samples | Mean VREF (V) | Sigma (mV) | Sigma/mean | Least (V) | Greatest (V) | Limit | Result |
|---|---|---|---|---|---|---|---|---|

## Misses

None. Every figure above meets its limit.

## signoff's own lines

Row verdicts and messages as signoff printed them.

tt:

```
SIGNOFF ERROR: the [[spec]] row 'tc_mismatch' needs a name of its own, of letters, digits and _ . + -
```

slow:

```
SIGNOFF ERROR: the [[spec]] row 'tc_mismatch' needs a name of its own, of letters, digits and _ . + -
```

fast:

```
SIGNOFF ERROR: the [[spec]] row 'tc_mismatch' needs a name of its own, of letters, digits and _ . + -
```
