# Temperature coefficient in 1 C steps

The tc_fine bench is the tc bench with one operating point a degree from -20 to 85 C (106 points), so a kink between the 10 C points of the tc bench cannot hide. The box TC is measure.py's, and VREF at the ends and at 27 C is read from the bench's tc.dat. The specification's limit is 60 ppm/C.

## Runs

| Run | Command | Started (UTC) | Wall time | Exit status |
|---|---|---|---|---|
| tt, slow and fast | `signoff sim doc/records/crossings.toml tc_fine --corner tt,slow,fast --samples 0 -j 8 --out build/records/tc_fine` | 2026-12-25T16:53:10Z | 33.6 min | 0 |

Netlists, as signoff prints them:

- tt, slow and fast: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)

## Figures

| Where | Box TC (ppm/C) | VREF at -20 C (V) | VREF at 27 C (V) | VREF at 85 C (V) | Least VREF (V at C) | Greatest VREF (V at C) | Limit | Result |
|---|---|---|---|---|---|---|---|---|
| fast rsel=0 vdd=3.0 | 11.50 | 1.49510 | 1.49534 | 1.49362 | 1.49362 at 85 | 1.49543 at 11 | 60 | PASS |
| fast rsel=0 vdd=3.6 | 11.32 | 1.49510 | 1.49535 | 1.49366 | 1.49366 at 85 | 1.49543 at 11 | 60 | PASS |
| fast rsel=1 vdd=3.0 | 11.76 | 1.99332 | 1.99363 | 1.99129 | 1.99129 at 85 | 1.99375 at 11 | 60 | PASS |
| fast rsel=1 vdd=3.6 | 11.57 | 1.99333 | 1.99364 | 1.99134 | 1.99134 at 85 | 1.99376 at 11 | 60 | PASS |
| slow rsel=0 vdd=3.0 | 21.02 | 1.50602 | 1.50838 | 1.50935 | 1.50602 at -20 | 1.50935 at 84 | 60 | PASS |
| slow rsel=0 vdd=3.6 | 21.14 | 1.50603 | 1.50839 | 1.50938 | 1.50603 at -20 | 1.50938 at 85 | 60 | PASS |
| slow rsel=1 vdd=3.0 | 20.83 | 2.00795 | 2.01107 | 2.01234 | 2.00795 at -20 | 2.01235 at 83 | 60 | PASS |
| slow rsel=1 vdd=3.6 | 20.94 | 2.00796 | 2.01109 | 2.01238 | 2.00796 at -20 | 2.01238 at 84 | 60 | PASS |
| tt rsel=0 vdd=3.0 | 6.96 | 1.49931 | 1.50037 | 1.49971 | 1.49931 at -20 | 1.50041 at 38 | 60 | PASS |
| tt rsel=0 vdd=3.6 | 6.99 | 1.49932 | 1.50038 | 1.49973 | 1.49932 at -20 | 1.50042 at 38 | 60 | PASS |
| tt rsel=1 vdd=3.0 | 6.85 | 1.99898 | 2.00037 | 1.99945 | 1.99898 at -20 | 2.00042 at 37 | 60 | PASS |
| tt rsel=1 vdd=3.6 | 6.89 | 1.99899 | 2.00039 | 1.99949 | 1.99899 at -20 | 2.00043 at 38 | 60 | PASS |

## Misses

None. Every figure above meets its limit.

## signoff's own lines

Row verdicts and messages as signoff printed them.

tt, slow and fast:

```
row tc_fine, met on the schematic: 21.13738 ppm/C (at most 60) at slow rsel=0 vdd=3.6; 12 values from 6.8526 to 21.137
```
