# Corner crossings

The specification's corners hold process, passives, temperature and supply together. These runs cross them: temperature or supply alone moves by --at on the slow and fast corners, and process against the passives takes the corners of the records configuration. Each block's shortest bench runs at each crossing. The tc bench sweeps temperature itself and the tc row covers both supplies, so at the four crossings of temperature or supply it is the tc row of the slow and fast corners, and it runs here only where process is crossed with the passives.

## Crossings

| Run | Corner | Process | Res | Cap | HBT | Temp (C) | VDD (V) |
|---|---|---|---|---|---|---|---|
| Slow process, hot, 3.0 V | slow, --at temp=85 | ss | wcs | wcs | wcs | 85 | 3.0 |
| Fast process, cold, 3.6 V | fast, --at temp=-20 | ff | bcs | bcs | bcs | -20 | 3.6 |
| Fast process, hot, 3.0 V | fast, --at vdd=3.0 | ff | bcs | bcs | bcs | 85 | 3.0 |
| Slow process, cold, 3.6 V | slow, --at vdd=3.6 | ss | wcs | wcs | wcs | -20 | 3.6 |
| Slow MOS with fast passives, hot, 3.0 V | ss_bcs_hot | ss | bcs | bcs | bcs | 85 | 3.0 |
| Fast MOS with slow passives, cold, 3.6 V | ff_wcs_cold | ff | wcs | wcs | wcs | -20 | 3.6 |

## Runs

| Run | Command | Started (UTC) | Wall time | Exit status |
|---|---|---|---|---|
| Slow process, hot, 3.0 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner slow --at temp=85 --samples 0 -j 2 --out build/records/crossing_slow_hot` | 2026-12-25T14:34:51Z | 8.4 min | 0 |
| Fast process, cold, 3.6 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner fast --at temp=-20 --samples 0 -j 2 --out build/records/crossing_fast_cold` | 2026-12-25T14:43:18Z | 7.4 min | 0 |
| Fast process, hot, 3.0 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner fast --at vdd=3.0 --samples 0 -j 2 --out build/records/crossing_fast_low` | 2026-12-25T14:50:40Z | 7.0 min | 1 (failed or missed) |
| Slow process, cold, 3.6 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner slow --at vdd=3.6 --samples 0 -j 2 --out build/records/crossing_slow_high` | 2026-12-25T14:57:37Z | 10.1 min | 0 |
| Slow MOS with fast passives, hot, 3.0 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise tc --corner ss_bcs_hot --samples 0 -j 2 --out build/records/crossing_ss_bcs_hot` | 2026-12-25T15:07:44Z | 13.9 min | 1 (failed or missed) |
| Fast MOS with slow passives, cold, 3.6 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise tc --corner ff_wcs_cold --samples 0 -j 2 --out build/records/crossing_ff_wcs_cold` | 2026-12-25T15:21:36Z | 16.1 min | 1 (failed or missed) |

Netlists, as signoff prints them:

- Slow process, hot, 3.0 V: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)
- Fast process, cold, 3.6 V: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)
- Fast process, hot, 3.0 V: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)
- Slow process, cold, 3.6 V: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)
- Slow MOS with fast passives, hot, 3.0 V: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)
- Fast MOS with slow passives, cold, 3.6 V: "Schematic of enable, startup, noise_filter, buffer, range_ladder" (blocks schematic: buffer, enable, noise_filter, range_ladder, startup; extracted: core; netlist column of values.csv: schematic)

## Worst value at each crossing

Each cell is the worst value of the row over its conditions at that crossing.

| Row | Limit | Slow process, hot, 3.0 V | Fast process, cold, 3.6 V | Fast process, hot, 3.0 V | Slow process, cold, 3.6 V | Slow MOS with fast passives, hot, 3.0 V | Fast MOS with slow passives, cold, 3.6 V |
|---|---|---|---|---|---|---|---|
| function_typ | at most 1 % | 0.62344 not judged (specification: tt only) | 0.33355 not judged (specification: tt only) | 0.43555 not judged (specification: tt only) | 0.40177 not judged (specification: tt only) | 0.42962 not judged (specification: tt only) | 0.40036 not judged (specification: tt only) |
| function_corners | at most 2 % | 0.62344 PASS | 0.33355 PASS | 0.43555 PASS | 0.40177 PASS | 0.42962 PASS | 0.40036 PASS |
| startup | at most 150 us | 60.83 PASS | 38.034 PASS | 30.971 PASS | 75.247 PASS | 31.188 PASS | 75.01 PASS |
| rsel_settling | at most 5 us | 0.69046 PASS | 0.82742 PASS | 0.61001 PASS | 0.94898 PASS | 0.61417 PASS | 0.9483 PASS |
| supply_current | at most 200 uA | 194.15 not judged (specification: tt only) | 168.63 not judged (specification: tt only) | 236.58 not judged (specification: tt only) | 138.27 not judged (specification: tt only) | 236.08 not judged (specification: tt only) | 138.67 not judged (specification: tt only) |
| noise_100k | at most 150 nV/rtHz | 90.097 PASS | 82.008 PASS | 112 PASS | 69.11 PASS | 112.92 PASS | 68.498 PASS |
| noise_integrated | at most 120 uV | 121.94 MISS (stretch) | 90.004 PASS (stretch) | 112.98 PASS (stretch) | 90.429 PASS (stretch) | 116.35 PASS (stretch) | 87.379 PASS (stretch) |
| tc | at most 60 ppm/C | not run | not run | not run | not run | 11.162 PASS, 2 of 4 MISSING | 20.65 PASS, 1 of 4 MISSING |
| psrr | at least 45 dB | 68.033 PASS | 69.753 PASS | 69.145 PASS | 70.124 PASS | 68.486 PASS | 70.641 PASS |
| ea_stability | at least 45 deg | 83.859 PASS | 77.068 PASS | 75.77 PASS | 84.132 PASS | 74.522 PASS | 88.127 PASS |
| buffer_stability | at least 45 deg | 70.655 PASS | 57.227 PASS | 61.517 PASS | 66.987 PASS | 60.279 PASS | 68.099 PASS |
| buffer_pm_20p | at least 60 deg | 70.655 PASS (stretch) | 57.227 MISS (stretch) | 61.517 PASS (stretch) | 66.987 PASS (stretch) | 60.279 PASS (stretch) | 68.099 PASS (stretch) |

## Slow process, hot, 3.0 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 temp=85.0 | 0.62342, 0.61733, 0.62318 | 0.62342 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 temp=85.0 | 0.61712, 0.62344, 0.61689 | 0.62344 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 temp=85.0 | 0.62342, 0.61733, 0.62318 | 0.62342 | % | at most 2 | PASS |
| function | function_corners | rsel=1 temp=85.0 | 0.61712, 0.62344, 0.61689 | 0.62344 | % | at most 2 | PASS |
| function | startup | rsel=0 temp=85.0 | 60.805, 60.634 | 60.805 | us | at most 150 | PASS |
| function | startup | rsel=1 temp=85.0 | 60.83, 60.659 | 60.83 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 temp=85.0 | 0.61209, 0.69046 | 0.69046 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 temp=85.0 | 0.6902, 0.61247 | 0.6902 | us | at most 5 | PASS |
| function | supply_current | rsel=0 temp=85.0 | 194.15 | 194.15 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 temp=85.0 | 194.01 | 194.01 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 temp=85.0 | 84.205 | 84.205 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 temp=85.0 | 83.859 | 83.859 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 temp=85.0 | 84.224 | 84.224 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 temp=85.0 | 84.206 | 84.206 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 temp=85.0 | 109.42 | 109.42 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 temp=85.0 | 114.54 | 114.54 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 temp=85.0 | 71.076 | 71.076 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 temp=85.0 | 70.655 | 70.655 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 temp=85.0 | 71.076 | 71.076 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 temp=85.0 | 70.655 | 70.655 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 temp=85.0 | 72.043 | 72.043 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 temp=85.0 | 68.033 | 68.033 | dB | at least 45 | PASS |
| noise | noise_100k | temp=85.0 | 90.097 | 90.097 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | temp=85.0 | 121.94 | 121.94 | uV | at most 120 | MISS (stretch) by 1.94 uV |

## Fast process, cold, 3.6 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 temp=-20.0 | 0.32665, 0.33334, 0.32665 | 0.33334 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 temp=-20.0 | 0.33355, 0.32666, 0.33355 | 0.33355 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 temp=-20.0 | 0.32665, 0.33334, 0.32665 | 0.33334 | % | at most 2 | PASS |
| function | function_corners | rsel=1 temp=-20.0 | 0.33355, 0.32666, 0.33355 | 0.33355 | % | at most 2 | PASS |
| function | startup | rsel=0 temp=-20.0 | 38.016, 37.969 | 38.016 | us | at most 150 | PASS |
| function | startup | rsel=1 temp=-20.0 | 38.034, 37.987 | 38.034 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 temp=-20.0 | 0.82706, 0.40335 | 0.82706 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 temp=-20.0 | 0.4034, 0.82742 | 0.82742 | us | at most 5 | PASS |
| function | supply_current | rsel=0 temp=-20.0 | 168.63 | 168.63 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 temp=-20.0 | 168.56 | 168.56 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 temp=-20.0 | 77.068 | 77.068 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 temp=-20.0 | 77.272 | 77.272 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 temp=-20.0 | 77.42 | 77.42 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 temp=-20.0 | 77.39 | 77.39 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 temp=-20.0 | 104.94 | 104.94 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 temp=-20.0 | 103.14 | 103.14 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 temp=-20.0 | 59.581 | 59.581 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 temp=-20.0 | 57.227 | 57.227 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 temp=-20.0 | 59.581 | 59.581 | deg | at least 60 | MISS (stretch) by 0.419 deg |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 temp=-20.0 | 57.227 | 57.227 | deg | at least 60 | MISS (stretch) by 2.77 deg |
| psrr | psrr | rsel=0 temp=-20.0 | 72.203 | 72.203 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 temp=-20.0 | 69.753 | 69.753 | dB | at least 45 | PASS |
| noise | noise_100k | temp=-20.0 | 82.008 | 82.008 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | temp=-20.0 | 90.004 | 90.004 | uV | at most 120 | PASS (stretch) |

## Fast process, hot, 3.0 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 vdd=3.0 | 0.42518, 0.43551 | 0.43551 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 vdd=3.0 | 0.43555, 0.42518 | 0.43555 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 vdd=3.0 | 0.42518, 0.43551 | 0.43551 | % | at most 2 | PASS |
| function | function_corners | rsel=1 vdd=3.0 | 0.43555, 0.42518 | 0.43555 | % | at most 2 | PASS |
| function | startup | rsel=0 vdd=3.0 | 30.953, 30.906 | 30.953 | us | at most 150 | PASS |
| function | startup | rsel=1 vdd=3.0 | 30.971, 30.924 | 30.971 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 vdd=3.0 | 0.60982, 0.41806 | 0.60982 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 vdd=3.0 | 0.41868, 0.61001 | 0.61001 | us | at most 5 | PASS |
| function | supply_current | rsel=0 vdd=3.0 | 236.58 | 236.58 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 vdd=3.0 | 236.41 | 236.41 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 vdd=3.0 | 75.932 | 75.932 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 vdd=3.0 | 76.157 | 76.157 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 vdd=3.0 | 76.207 | 76.207 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 vdd=3.0 | 75.77 | 75.77 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 vdd=3.0 | 109.33 | 109.33 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 vdd=3.0 | 107.13 | 107.13 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 vdd=3.0 | 62.932 | 62.932 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 vdd=3.0 | 61.517 | 61.517 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 vdd=3.0 | 62.932 | 62.932 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 vdd=3.0 | 61.517 | 61.517 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 vdd=3.0 | 71.495 | 71.495 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 vdd=3.0 | 69.145 | 69.145 | dB | at least 45 | PASS |
| noise | noise_100k | vdd=3.0 | 112 | 112 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | vdd=3.0 | 112.98 | 112.98 | uV | at most 120 | PASS (stretch) |

## Slow process, cold, 3.6 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 vdd=3.6 | 0.40086, 0.39803, 0.3982 | 0.40086 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 vdd=3.6 | 0.39673, 0.40177, 0.39407 | 0.40177 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 vdd=3.6 | 0.40086, 0.39803, 0.3982 | 0.40086 | % | at most 2 | PASS |
| function | function_corners | rsel=1 vdd=3.6 | 0.39673, 0.40177, 0.39407 | 0.40177 | % | at most 2 | PASS |
| function | startup | rsel=0 vdd=3.6 | 75.222, 75.091 | 75.222 | us | at most 150 | PASS |
| function | startup | rsel=1 vdd=3.6 | 75.247, 75.116 | 75.247 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 vdd=3.6 | 0.94829, 0.67115 | 0.94829 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 vdd=3.6 | 0.67029, 0.94898 | 0.94898 | us | at most 5 | PASS |
| function | supply_current | rsel=0 vdd=3.6 | 138.27 | 138.27 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 vdd=3.6 | 138.2 | 138.2 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 vdd=3.6 | 84.227 | 84.227 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 vdd=3.6 | 85.334 | 85.334 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 vdd=3.6 | 84.132 | 84.132 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 vdd=3.6 | 85.351 | 85.351 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 vdd=3.6 | 105.74 | 105.74 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 vdd=3.6 | 110.99 | 110.99 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 vdd=3.6 | 67.905 | 67.905 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 vdd=3.6 | 66.987 | 66.987 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 vdd=3.6 | 67.905 | 67.905 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 vdd=3.6 | 66.987 | 66.987 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 vdd=3.6 | 72.776 | 72.776 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 vdd=3.6 | 70.124 | 70.124 | dB | at least 45 | PASS |
| noise | noise_100k | vdd=3.6 | 69.11 | 69.11 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | vdd=3.6 | 90.429 | 90.429 | uV | at most 120 | PASS (stretch) |

## Slow MOS with fast passives, hot, 3.0 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 | 0.41933, 0.42958 | 0.42958 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 | 0.42962, 0.41933 | 0.42962 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 | 0.41933, 0.42958 | 0.42958 | % | at most 2 | PASS |
| function | function_corners | rsel=1 | 0.42962, 0.41933 | 0.42962 | % | at most 2 | PASS |
| function | startup | rsel=0 | 31.169, 31.102 | 31.169 | us | at most 150 | PASS |
| function | startup | rsel=1 | 31.188, 31.122 | 31.188 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 | 0.61417, 0.40609 | 0.61417 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 | 0.40537, 0.61387 | 0.61387 | us | at most 5 | PASS |
| function | supply_current | rsel=0 | 236.08 | 236.08 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 | 235.91 | 235.91 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 | 74.522 | 74.522 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 | 74.58 | 74.58 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 | 74.57 | 74.57 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 | 74.533 | 74.533 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 | 110.07 | 110.07 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 | 105.22 | 105.22 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 | 61.644 | 61.644 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 | 60.279 | 60.279 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 | 61.644 | 61.644 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 | 60.279 | 60.279 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 | 70.914 | 70.914 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 | 68.486 | 68.486 | dB | at least 45 | PASS |
| noise | noise_100k | none | 112.92 | 112.92 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | none | 116.35 | 116.35 | uV | at most 120 | PASS (stretch) |
| tc | tc | rsel=0 vdd=3.0 | missing | missing | ppm/C | at most 60 | MISSING (ngspice at -20 C: Error: Transient op failed, timestep too small; ngspice at -20 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xblocks.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xblocks.xcore.x212.qnpn13g2) |
| tc | tc | rsel=0 vdd=3.6 | 10.903 | 10.903 | ppm/C | at most 60 | PASS (read from the run folder, as signoff left the row unmeasured) |
| tc | tc | rsel=1 vdd=3.0 | missing | missing | ppm/C | at most 60 | MISSING (ngspice at -20 C: Error: Transient op failed, timestep too small; ngspice at -20 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xblocks.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xblocks.xcore.x212.qnpn13g2) |
| tc | tc | rsel=1 vdd=3.6 | 11.162 | 11.162 | ppm/C | at most 60 | PASS (read from the run folder, as signoff left the row unmeasured) |

## Fast MOS with slow passives, cold, 3.6 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 | 0.39946, 0.3966, 0.39682 | 0.39946 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 | 0.39529, 0.40036, 0.39264 | 0.40036 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 | 0.39946, 0.3966, 0.39682 | 0.39946 | % | at most 2 | PASS |
| function | function_corners | rsel=1 | 0.39529, 0.40036, 0.39264 | 0.40036 | % | at most 2 | PASS |
| function | startup | rsel=0 | 74.986, 74.934 | 74.986 | us | at most 150 | PASS |
| function | startup | rsel=1 | 75.01, 74.957 | 75.01 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 | 0.94771, 0.67316 | 0.94771 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 | 0.6722, 0.9483 | 0.9483 | us | at most 5 | PASS |
| function | supply_current | rsel=0 | 138.67 | 138.67 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 | 138.61 | 138.61 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 | 88.351 | 88.351 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 | 88.196 | 88.196 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 | 88.127 | 88.127 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 | 88.308 | 88.308 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 | 99 | 99 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 | 112.13 | 112.13 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 | 68.827 | 68.827 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 | 68.099 | 68.099 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 | 68.827 | 68.827 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 | 68.099 | 68.099 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 | 73.165 | 73.165 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 | 70.641 | 70.641 | dB | at least 45 | PASS |
| noise | noise_100k | none | 68.498 | 68.498 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | none | 87.379 | 87.379 | uV | at most 120 | PASS (stretch) |
| tc | tc | rsel=0 vdd=3.0 | 20.496 | 20.496 | ppm/C | at most 60 | PASS (read from the run folder, as signoff left the row unmeasured) |
| tc | tc | rsel=0 vdd=3.6 | 20.65 | 20.65 | ppm/C | at most 60 | PASS (read from the run folder, as signoff left the row unmeasured) |
| tc | tc | rsel=1 vdd=3.0 | 20.313 | 20.313 | ppm/C | at most 60 | PASS (read from the run folder, as signoff left the row unmeasured) |
| tc | tc | rsel=1 vdd=3.6 | missing | missing | ppm/C | at most 60 | MISSING (ngspice at 25 C: Error: Transient op failed, timestep too small; ngspice at 25 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xblocks.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xblocks.xcore.x212.qnpn13g2) |

## Misses

- Slow process, hot, 3.0 V, noise_integrated at slow temp=85.0: 121.94 uV, MISS (stretch) by 1.94 uV
- Fast process, cold, 3.6 V, buffer_pm_20p at fast cload=20p rsel=0 temp=-20.0: 59.581 deg, MISS (stretch) by 0.419 deg
- Fast process, cold, 3.6 V, buffer_pm_20p at fast cload=20p rsel=1 temp=-20.0: 57.227 deg, MISS (stretch) by 2.77 deg
- Slow MOS with fast passives, hot, 3.0 V, tc at ss_bcs_hot rsel=0 vdd=3.0: missing ppm/C, MISSING (ngspice at -20 C: Error: Transient op failed, timestep too small; ngspice at -20 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xblocks.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xblocks.xcore.x212.qnpn13g2)
- Slow MOS with fast passives, hot, 3.0 V, tc at ss_bcs_hot rsel=1 vdd=3.0: missing ppm/C, MISSING (ngspice at -20 C: Error: Transient op failed, timestep too small; ngspice at -20 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xblocks.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xblocks.xcore.x212.qnpn13g2)
- Fast MOS with slow passives, cold, 3.6 V, tc at ff_wcs_cold rsel=1 vdd=3.6: missing ppm/C, MISSING (ngspice at 25 C: Error: Transient op failed, timestep too small; ngspice at 25 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xblocks.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xblocks.xcore.x212.qnpn13g2)

## signoff's own lines

Row verdicts and messages as signoff printed them.

Slow process, hot, 3.0 V:

```
row function_typ, met on the schematic: 0.6234366 % (at most 1) at slow rsel=1 temp=85.0; 6 values from 0.61689 to 0.62344
row function_corners, met on the schematic: 0.6234366 % (at most 2) at slow rsel=1 temp=85.0; 6 values from 0.61689 to 0.62344
row startup, met on the schematic: 60.83012 us (at most 150) at slow rsel=1 temp=85.0; 4 values from 60.634 to 60.83
row rsel_settling, met on the schematic: 0.690455 us (at most 5) at slow rsel=0 temp=85.0; 4 values from 0.61209 to 0.69046
row supply_current, met on the schematic: 194.1468 uA (at most 200) at slow rsel=0 temp=85.0; 2 values from 194.01 to 194.15
row noise_100k, met on the schematic: 90.09732 nV/rtHz (at most 150) at slow temp=85.0
row noise_integrated, missed on the schematic: 121.9399 uV (at most 120) at slow temp=85.0
row psrr, met on the schematic: 68.03274 dB (at least 45) at slow rsel=1 temp=85.0; 2 values from 68.033 to 72.043
row ea_stability, met on the schematic: 83.85868 deg (at least 45) at slow cload=2p rsel=1 temp=85.0; 4 values from 83.859 to 84.224
row buffer_stability, met on the schematic: 70.6552 deg (at least 45) at slow cload=20p rsel=1 temp=85.0; 4 values from 70.655 to 114.54
row buffer_pm_20p, met on the schematic: 70.6552 deg (at least 60) at slow cload=20p rsel=1 temp=85.0; 2 values from 70.655 to 71.076
```

Fast process, cold, 3.6 V:

```
row function_typ, met on the schematic: 0.3335529 % (at most 1) at fast rsel=1 temp=-20.0; 6 values from 0.32665 to 0.33355
row function_corners, met on the schematic: 0.3335529 % (at most 2) at fast rsel=1 temp=-20.0; 6 values from 0.32665 to 0.33355
row startup, met on the schematic: 38.03439 us (at most 150) at fast rsel=1 temp=-20.0; 4 values from 37.969 to 38.034
row rsel_settling, met on the schematic: 0.8274179 us (at most 5) at fast rsel=1 temp=-20.0; 4 values from 0.40335 to 0.82742
row supply_current, met on the schematic: 168.6346 uA (at most 200) at fast rsel=0 temp=-20.0; 2 values from 168.56 to 168.63
row noise_100k, met on the schematic: 82.00791 nV/rtHz (at most 150) at fast temp=-20.0
row noise_integrated, met on the schematic: 90.0039 uV (at most 120) at fast temp=-20.0
row psrr, met on the schematic: 69.75344 dB (at least 45) at fast rsel=1 temp=-20.0; 2 values from 69.753 to 72.203
row ea_stability, met on the schematic: 77.06752 deg (at least 45) at fast cload=2p rsel=0 temp=-20.0; 4 values from 77.068 to 77.42
row buffer_stability, met on the schematic: 57.22736 deg (at least 45) at fast cload=20p rsel=1 temp=-20.0; 4 values from 57.227 to 104.94
row buffer_pm_20p, missed on the schematic: 57.22736 deg (at least 60) at fast cload=20p rsel=1 temp=-20.0; 2 values from 57.227 to 59.581, 2 outside
```

Fast process, hot, 3.0 V:

```
row function_typ, met on the schematic: 0.435553 % (at most 1) at fast rsel=1 vdd=3.0; 4 values from 0.42518 to 0.43555
row function_corners, met on the schematic: 0.435553 % (at most 2) at fast rsel=1 vdd=3.0; 4 values from 0.42518 to 0.43555
row startup, met on the schematic: 30.97062 us (at most 150) at fast rsel=1 vdd=3.0; 4 values from 30.906 to 30.971
row rsel_settling, met on the schematic: 0.6100093 us (at most 5) at fast rsel=1 vdd=3.0; 4 values from 0.41806 to 0.61001
row supply_current, missed on the schematic: 236.5806 uA (at most 200) at fast rsel=0 vdd=3.0; 2 values from 236.41 to 236.58, 2 outside
row noise_100k, met on the schematic: 112.0038 nV/rtHz (at most 150) at fast vdd=3.0
row noise_integrated, met on the schematic: 112.984 uV (at most 120) at fast vdd=3.0
row psrr, met on the schematic: 69.14458 dB (at least 45) at fast rsel=1 vdd=3.0; 2 values from 69.145 to 71.495
row ea_stability, met on the schematic: 75.76998 deg (at least 45) at fast cload=20p rsel=1 vdd=3.0; 4 values from 75.77 to 76.207
row buffer_stability, met on the schematic: 61.51705 deg (at least 45) at fast cload=20p rsel=1 vdd=3.0; 4 values from 61.517 to 109.33
row buffer_pm_20p, met on the schematic: 61.51705 deg (at least 60) at fast cload=20p rsel=1 vdd=3.0; 2 values from 61.517 to 62.932
```

Slow process, cold, 3.6 V:

```
row function_typ, met on the schematic: 0.4017703 % (at most 1) at slow rsel=1 vdd=3.6; 6 values from 0.39407 to 0.40177
row function_corners, met on the schematic: 0.4017703 % (at most 2) at slow rsel=1 vdd=3.6; 6 values from 0.39407 to 0.40177
row startup, met on the schematic: 75.24667 us (at most 150) at slow rsel=1 vdd=3.6; 4 values from 75.091 to 75.247
row rsel_settling, met on the schematic: 0.9489829 us (at most 5) at slow rsel=1 vdd=3.6; 4 values from 0.67029 to 0.94898
row supply_current, met on the schematic: 138.2652 uA (at most 200) at slow rsel=0 vdd=3.6; 2 values from 138.2 to 138.27
row noise_100k, met on the schematic: 69.11001 nV/rtHz (at most 150) at slow vdd=3.6
row noise_integrated, met on the schematic: 90.42938 uV (at most 120) at slow vdd=3.6
row psrr, met on the schematic: 70.12359 dB (at least 45) at slow rsel=1 vdd=3.6; 2 values from 70.124 to 72.776
row ea_stability, met on the schematic: 84.13159 deg (at least 45) at slow cload=20p rsel=0 vdd=3.6; 4 values from 84.132 to 85.351
row buffer_stability, met on the schematic: 66.98703 deg (at least 45) at slow cload=20p rsel=1 vdd=3.6; 4 values from 66.987 to 110.99
row buffer_pm_20p, met on the schematic: 66.98703 deg (at least 60) at slow cload=20p rsel=1 vdd=3.6; 2 values from 66.987 to 67.905
```

Slow MOS with fast passives, hot, 3.0 V:

```
row function_typ, met on the schematic: 0.4296246 % (at most 1) at ss_bcs_hot rsel=1; 4 values from 0.41933 to 0.42962
row function_corners, met on the schematic: 0.4296246 % (at most 2) at ss_bcs_hot rsel=1; 4 values from 0.41933 to 0.42962
row startup, met on the schematic: 31.18806 us (at most 150) at ss_bcs_hot rsel=1; 4 values from 31.102 to 31.188
row rsel_settling, met on the schematic: 0.6141726 us (at most 5) at ss_bcs_hot rsel=0; 4 values from 0.40537 to 0.61417
row supply_current, missed on the schematic: 236.0779 uA (at most 200) at ss_bcs_hot rsel=0; 2 values from 235.91 to 236.08, 2 outside
row noise_100k, met on the schematic: 112.9242 nV/rtHz (at most 150) at ss_bcs_hot
row noise_integrated, met on the schematic: 116.3524 uV (at most 120) at ss_bcs_hot
row tc, not measured: 2 of 4 runs gave no value: at ss_bcs_hot rsel=0 vdd=3.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/records/crossing_ss_bcs_hot/spec/tc/ss_bcs_hot_rsel_0_vdd_3.0/run.log
row psrr, met on the schematic: 68.48565 dB (at least 45) at ss_bcs_hot rsel=1; 2 values from 68.486 to 70.914
row ea_stability, met on the schematic: 74.52194 deg (at least 45) at ss_bcs_hot cload=2p rsel=0; 4 values from 74.522 to 74.58
row buffer_stability, met on the schematic: 60.27931 deg (at least 45) at ss_bcs_hot cload=20p rsel=1; 4 values from 60.279 to 110.07
row buffer_pm_20p, met on the schematic: 60.27931 deg (at least 60) at ss_bcs_hot cload=20p rsel=1; 2 values from 60.279 to 61.644
```

Fast MOS with slow passives, cold, 3.6 V:

```
row function_typ, met on the schematic: 0.4003629 % (at most 1) at ff_wcs_cold rsel=1; 6 values from 0.39264 to 0.40036
row function_corners, met on the schematic: 0.4003629 % (at most 2) at ff_wcs_cold rsel=1; 6 values from 0.39264 to 0.40036
row startup, met on the schematic: 75.00961 us (at most 150) at ff_wcs_cold rsel=1; 4 values from 74.934 to 75.01
row rsel_settling, met on the schematic: 0.9482997 us (at most 5) at ff_wcs_cold rsel=1; 4 values from 0.6722 to 0.9483
row supply_current, met on the schematic: 138.6744 uA (at most 200) at ff_wcs_cold rsel=0; 2 values from 138.61 to 138.67
row noise_100k, met on the schematic: 68.4981 nV/rtHz (at most 150) at ff_wcs_cold
row noise_integrated, met on the schematic: 87.37851 uV (at most 120) at ff_wcs_cold
row tc, not measured: 1 of 4 runs gave no value: at ff_wcs_cold rsel=1 vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/records/crossing_ff_wcs_cold/spec/tc/ff_wcs_cold_rsel_1_vdd_3.6/run.log
row psrr, met on the schematic: 70.64083 dB (at least 45) at ff_wcs_cold rsel=1; 2 values from 70.641 to 73.165
row ea_stability, met on the schematic: 88.1267 deg (at least 45) at ff_wcs_cold cload=20p rsel=0; 4 values from 88.127 to 88.351
row buffer_stability, met on the schematic: 68.09878 deg (at least 45) at ff_wcs_cold cload=20p rsel=1; 4 values from 68.099 to 112.13
row buffer_pm_20p, met on the schematic: 68.09878 deg (at least 60) at ff_wcs_cold cload=20p rsel=1; 2 values from 68.099 to 68.827
```
