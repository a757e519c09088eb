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
| Slow process, hot, 3.0 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner slow --at temp=85 --samples 0 -j 8 --out build/records/crossing_slow_hot` | 2026-12-25T18:02:01Z | 1.8 min | 0 |
| Fast process, cold, 3.6 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner fast --at temp=-20 --samples 0 -j 8 --out build/records/crossing_fast_cold` | 2026-12-25T18:03:46Z | 1.9 min | 0 |
| Fast process, hot, 3.0 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner fast --at vdd=3.0 --samples 0 -j 8 --out build/records/crossing_fast_low` | 2026-12-25T18:05:43Z | 1.6 min | 1 (failed or missed) |
| Slow process, cold, 3.6 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner slow --at vdd=3.6 --samples 0 -j 8 --out build/records/crossing_slow_high` | 2026-12-25T18:07:19Z | 9.0 min | 1 (failed or missed) |
| Slow MOS with fast passives, hot, 3.0 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise tc --corner ss_bcs_hot --samples 0 -j 8 --out build/records/crossing_ss_bcs_hot` | 2026-12-25T18:16:18Z | 2.3 min | 1 (failed or missed) |
| Fast MOS with slow passives, cold, 3.6 V | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise tc --corner ff_wcs_cold --samples 0 -j 8 --out build/records/crossing_ff_wcs_cold` | 2026-12-25T18:18:38Z | 2.9 min | 0 |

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
| function_typ | at most 1 % | 0.62342 not judged (specification: tt only) | 0.33355 not judged (specification: tt only) | 0.43555 not judged (specification: tt only) | 0.40171 not judged (specification: tt only) | 0.42962 not judged (specification: tt only) | 0.4003 not judged (specification: tt only) |
| function_corners | at most 2 % | 0.62342 PASS | 0.33355 PASS | 0.43555 PASS | 0.40171 PASS | 0.42962 PASS | 0.4003 PASS |
| startup | at most 150 us | 60.853 PASS | 38.05 PASS | 30.987 PASS | 75.268 PASS | 31.205 PASS | 75.03 PASS |
| rsel_settling | at most 5 us | 0.87878 PASS | 0.94605 PASS | 0.66213 PASS | 0.9572 PASS | 0.67615 PASS | 0.94859 PASS |
| supply_current | at most 200 uA | 194.15 not judged (specification: tt only) | 168.63 not judged (specification: tt only) | 236.58 not judged (specification: tt only) | 138.27 not judged (specification: tt only) | 236.08 not judged (specification: tt only) | 138.67 not judged (specification: tt only) |
| noise_100k | at most 150 nV/rtHz | 84.064 PASS | 81.16 PASS | 111.58 PASS | 68.485 PASS | 111.7 PASS | 67.731 PASS |
| noise_integrated | at most 120 uV | 111.16 PASS (stretch) | 91.407 PASS (stretch) | 114.92 PASS (stretch) | 91.907 PASS (stretch) | 117.94 PASS (stretch) | 87.738 PASS (stretch) |
| tc | at most 60 ppm/C | not run | not run | not run | not run | 11.332 PASS | 20.649 PASS |
| psrr | at least 45 dB | 70.034 PASS | 69.847 PASS | 69.279 PASS | 70.204 PASS | 68.634 PASS | 70.728 PASS |
| ea_stability | at least 45 deg | 77.884 PASS | 77.179 PASS | 75.923 PASS | 83.225 PASS | 74.368 PASS | 87.984 PASS |
| buffer_stability | at least 45 deg | 77.052 PASS | 63.292 PASS | 67.597 PASS | 74.518 PASS, 1 of 4 MISSING | 66.211 PASS | 74.747 PASS |
| buffer_pm_20p | at least 60 deg | 77.052 PASS (stretch) | 63.292 PASS (stretch) | 67.597 PASS (stretch) | 74.518 PASS (stretch), 1 of 2 MISSING | 66.211 PASS (stretch) | 74.747 PASS (stretch) |

## Slow process, hot, 3.0 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 temp=85.0 | 0.62342, 0.6174, 0.62318 | 0.62342 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 temp=85.0 | 0.61712, 0.62338, 0.61689 | 0.62338 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 temp=85.0 | 0.62342, 0.6174, 0.62318 | 0.62342 | % | at most 2 | PASS |
| function | function_corners | rsel=1 temp=85.0 | 0.61712, 0.62338, 0.61689 | 0.62338 | % | at most 2 | PASS |
| function | startup | rsel=0 temp=85.0 | 60.822, 60.651 | 60.822 | us | at most 150 | PASS |
| function | startup | rsel=1 temp=85.0 | 60.853, 60.682 | 60.853 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 temp=85.0 | 0.75313, 0.87878 | 0.87878 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 temp=85.0 | 0.87876, 0.75324 | 0.87876 | us | at most 5 | PASS |
| function | supply_current | rsel=0 temp=85.0 | 194.15 | 194.15 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 temp=85.0 | 194.01 | 194.01 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 temp=85.0 | 83.807 | 83.807 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 temp=85.0 | 83.958 | 83.958 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 temp=85.0 | 84.234 | 84.234 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 temp=85.0 | 77.884 | 77.884 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 temp=85.0 | 114.98 | 114.98 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 temp=85.0 | 118.59 | 118.59 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 temp=85.0 | 77.602 | 77.602 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 temp=85.0 | 77.052 | 77.052 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 temp=85.0 | 77.602 | 77.602 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 temp=85.0 | 77.052 | 77.052 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 temp=85.0 | 72.274 | 72.274 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 temp=85.0 | 70.034 | 70.034 | dB | at least 45 | PASS |
| noise | noise_100k | temp=85.0 | 84.064 | 84.064 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | temp=85.0 | 111.16 | 111.16 | uV | at most 120 | PASS (stretch) |

## Fast process, cold, 3.6 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 temp=-20.0 | 0.32665, 0.33333, 0.32665 | 0.33333 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 temp=-20.0 | 0.33355, 0.32668, 0.33355 | 0.33355 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 temp=-20.0 | 0.32665, 0.33333, 0.32665 | 0.33333 | % | at most 2 | PASS |
| function | function_corners | rsel=1 temp=-20.0 | 0.33355, 0.32668, 0.33355 | 0.33355 | % | at most 2 | PASS |
| function | startup | rsel=0 temp=-20.0 | 38.028, 37.98 | 38.028 | us | at most 150 | PASS |
| function | startup | rsel=1 temp=-20.0 | 38.05, 38.002 | 38.05 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 temp=-20.0 | 0.94605, 0.53602 | 0.94605 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 temp=-20.0 | 0.53591, 0.94579 | 0.94579 | us | at most 5 | PASS |
| function | supply_current | rsel=0 temp=-20.0 | 168.63 | 168.63 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 temp=-20.0 | 168.56 | 168.56 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 temp=-20.0 | 77.309 | 77.309 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 temp=-20.0 | 77.179 | 77.179 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 temp=-20.0 | 77.397 | 77.397 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 temp=-20.0 | 77.426 | 77.426 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 temp=-20.0 | 111.77 | 111.77 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 temp=-20.0 | 107.69 | 107.69 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 temp=-20.0 | 65.955 | 65.955 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 temp=-20.0 | 63.292 | 63.292 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 temp=-20.0 | 65.955 | 65.955 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 temp=-20.0 | 63.292 | 63.292 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 temp=-20.0 | 72.273 | 72.273 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 temp=-20.0 | 69.847 | 69.847 | dB | at least 45 | PASS |
| noise | noise_100k | temp=-20.0 | 81.16 | 81.16 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | temp=-20.0 | 91.407 | 91.407 | uV | at most 120 | PASS (stretch) |

## Fast process, hot, 3.0 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 vdd=3.0 | 0.42518, 0.43549 | 0.43549 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 vdd=3.0 | 0.43555, 0.42519 | 0.43555 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 vdd=3.0 | 0.42518, 0.43549 | 0.43549 | % | at most 2 | PASS |
| function | function_corners | rsel=1 vdd=3.0 | 0.43555, 0.42519 | 0.43555 | % | at most 2 | PASS |
| function | startup | rsel=0 vdd=3.0 | 30.965, 30.918 | 30.965 | us | at most 150 | PASS |
| function | startup | rsel=1 vdd=3.0 | 30.987, 30.94 | 30.987 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 vdd=3.0 | 0.662, 0.55459 | 0.662 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 vdd=3.0 | 0.55458, 0.66213 | 0.66213 | us | at most 5 | PASS |
| function | supply_current | rsel=0 vdd=3.0 | 236.58 | 236.58 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 vdd=3.0 | 236.41 | 236.41 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 vdd=3.0 | 76.099 | 76.099 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 vdd=3.0 | 76.119 | 76.119 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 vdd=3.0 | 76.175 | 76.175 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 vdd=3.0 | 75.923 | 75.923 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 vdd=3.0 | 115.87 | 115.87 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 vdd=3.0 | 111.14 | 111.14 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 vdd=3.0 | 69.288 | 69.288 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 vdd=3.0 | 67.597 | 67.597 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 vdd=3.0 | 69.288 | 69.288 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 vdd=3.0 | 67.597 | 67.597 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 vdd=3.0 | 71.601 | 71.601 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 vdd=3.0 | 69.279 | 69.279 | dB | at least 45 | PASS |
| noise | noise_100k | vdd=3.0 | 111.58 | 111.58 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | vdd=3.0 | 114.92 | 114.92 | uV | at most 120 | PASS (stretch) |

## Slow process, cold, 3.6 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 vdd=3.6 | 0.40086, 0.39805, 0.3982 | 0.40086 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 vdd=3.6 | 0.39673, 0.40171, 0.39406 | 0.40171 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 vdd=3.6 | 0.40086, 0.39805, 0.3982 | 0.40086 | % | at most 2 | PASS |
| function | function_corners | rsel=1 vdd=3.6 | 0.39673, 0.40171, 0.39406 | 0.40171 | % | at most 2 | PASS |
| function | startup | rsel=0 vdd=3.6 | 75.238, 75.107 | 75.238 | us | at most 150 | PASS |
| function | startup | rsel=1 vdd=3.6 | 75.268, 75.137 | 75.268 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 vdd=3.6 | 0.95622, 0.85519 | 0.95622 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 vdd=3.6 | 0.85394, 0.9572 | 0.9572 | us | at most 5 | PASS |
| function | supply_current | rsel=0 vdd=3.6 | 138.27 | 138.27 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 vdd=3.6 | 138.2 | 138.2 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 vdd=3.6 | 84.65 | 84.65 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 vdd=3.6 | 85.215 | 85.215 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 vdd=3.6 | 83.225 | 83.225 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 vdd=3.6 | 84.807 | 84.807 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 vdd=3.6 | 111.52 | 111.52 | deg | at least 45 | PASS (read from the run folder, as signoff left the row unmeasured) |
| loop_buffer | buffer_stability | cload=2p rsel=1 vdd=3.6 | 115.61 | 115.61 | deg | at least 45 | PASS (read from the run folder, as signoff left the row unmeasured) |
| loop_buffer | buffer_stability | cload=20p rsel=0 vdd=3.6 | 74.518 | 74.518 | deg | at least 45 | PASS (read from the run folder, as signoff left the row unmeasured) |
| loop_buffer | buffer_stability | cload=20p rsel=1 vdd=3.6 | missing | missing | deg | at least 45 | MISSING (ngspice at -20 C: Error: Transient op failed, timestep too small; ngspice at -20 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xcore.x212.qnpn13g2) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 vdd=3.6 | 74.518 | 74.518 | deg | at least 60 | PASS (stretch) (read from the run folder, as signoff left the row unmeasured) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 vdd=3.6 | missing | missing | deg | at least 60 | MISSING (ngspice at -20 C: Error: Transient op failed, timestep too small; ngspice at -20 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xcore.x212.qnpn13g2) |
| psrr | psrr | rsel=0 vdd=3.6 | 72.874 | 72.874 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 vdd=3.6 | 70.204 | 70.204 | dB | at least 45 | PASS |
| noise | noise_100k | vdd=3.6 | 68.485 | 68.485 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | vdd=3.6 | 91.907 | 91.907 | uV | at most 120 | PASS (stretch) |

## Slow MOS with fast passives, hot, 3.0 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 | 0.41933, 0.42957 | 0.42957 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 | 0.42962, 0.41934 | 0.42962 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 | 0.41933, 0.42957 | 0.42957 | % | at most 2 | PASS |
| function | function_corners | rsel=1 | 0.42962, 0.41934 | 0.42962 | % | at most 2 | PASS |
| function | startup | rsel=0 | 31.182, 31.115 | 31.182 | us | at most 150 | PASS |
| function | startup | rsel=1 | 31.205, 31.138 | 31.205 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 | 0.67615, 0.54808 | 0.67615 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 | 0.54807, 0.67607 | 0.67607 | us | at most 5 | PASS |
| function | supply_current | rsel=0 | 236.08 | 236.08 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 | 235.91 | 235.91 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 | 74.368 | 74.368 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 | 74.56 | 74.56 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 | 74.572 | 74.572 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 | 74.522 | 74.522 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 | 116.06 | 116.06 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 | 108.95 | 108.95 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 | 67.862 | 67.862 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 | 66.211 | 66.211 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 | 67.862 | 67.862 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 | 66.211 | 66.211 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 | 71.005 | 71.005 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 | 68.634 | 68.634 | dB | at least 45 | PASS |
| noise | noise_100k | none | 111.7 | 111.7 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | none | 117.94 | 117.94 | uV | at most 120 | PASS (stretch) |
| tc | tc | rsel=0 vdd=3.0 | 11.07 | 11.07 | ppm/C | at most 60 | PASS |
| tc | tc | rsel=0 vdd=3.6 | 10.904 | 10.904 | ppm/C | at most 60 | PASS |
| tc | tc | rsel=1 vdd=3.0 | 11.332 | 11.332 | ppm/C | at most 60 | PASS |
| tc | tc | rsel=1 vdd=3.6 | 11.163 | 11.163 | ppm/C | at most 60 | PASS |

## Fast MOS with slow passives, cold, 3.6 V

| Bench | Row | Conditions | Values | Worst | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| function | function_typ | rsel=0 | 0.39946, 0.39662, 0.39682 | 0.39946 | % | at most 1 | not judged (specification: tt only) |
| function | function_typ | rsel=1 | 0.39529, 0.4003, 0.39264 | 0.4003 | % | at most 1 | not judged (specification: tt only) |
| function | function_corners | rsel=0 | 0.39946, 0.39662, 0.39682 | 0.39946 | % | at most 2 | PASS |
| function | function_corners | rsel=1 | 0.39529, 0.4003, 0.39264 | 0.4003 | % | at most 2 | PASS |
| function | startup | rsel=0 | 75.001, 74.949 | 75.001 | us | at most 150 | PASS |
| function | startup | rsel=1 | 75.03, 74.978 | 75.03 | us | at most 150 | PASS |
| function | rsel_settling | rsel=0 | 0.94782, 0.85264 | 0.94782 | us | at most 5 | PASS |
| function | rsel_settling | rsel=1 | 0.85154, 0.94859 | 0.94859 | us | at most 5 | PASS |
| function | supply_current | rsel=0 | 138.67 | 138.67 | uA | at most 200 | not judged (specification: tt only) |
| function | supply_current | rsel=1 | 138.61 | 138.61 | uA | at most 200 | not judged (specification: tt only) |
| loop_ea | ea_stability | cload=2p rsel=0 | 87.984 | 87.984 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=2p rsel=1 | 88.222 | 88.222 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=0 | 88.008 | 88.008 | deg | at least 45 | PASS |
| loop_ea | ea_stability | cload=20p rsel=1 | 88.337 | 88.337 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=0 | 103.7 | 103.7 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=2p rsel=1 | 117.26 | 117.26 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=0 | 75.484 | 75.484 | deg | at least 45 | PASS |
| loop_buffer | buffer_stability | cload=20p rsel=1 | 74.747 | 74.747 | deg | at least 45 | PASS |
| loop_buffer | buffer_pm_20p | cload=20p rsel=0 | 75.484 | 75.484 | deg | at least 60 | PASS (stretch) |
| loop_buffer | buffer_pm_20p | cload=20p rsel=1 | 74.747 | 74.747 | deg | at least 60 | PASS (stretch) |
| psrr | psrr | rsel=0 | 73.213 | 73.213 | dB | at least 45 | PASS |
| psrr | psrr | rsel=1 | 70.728 | 70.728 | dB | at least 45 | PASS |
| noise | noise_100k | none | 67.731 | 67.731 | nV/rtHz | at most 150 | PASS |
| noise | noise_integrated | none | 87.738 | 87.738 | uV | at most 120 | PASS (stretch) |
| tc | tc | rsel=0 vdd=3.0 | 20.496 | 20.496 | ppm/C | at most 60 | PASS |
| tc | tc | rsel=0 vdd=3.6 | 20.649 | 20.649 | ppm/C | at most 60 | PASS |
| tc | tc | rsel=1 vdd=3.0 | 20.312 | 20.312 | ppm/C | at most 60 | PASS |
| tc | tc | rsel=1 vdd=3.6 | 20.469 | 20.469 | ppm/C | at most 60 | PASS |

## Misses

- Slow process, cold, 3.6 V, buffer_stability at slow cload=20p rsel=1 vdd=3.6: missing deg, MISSING (ngspice at -20 C: Error: Transient op failed, timestep too small; ngspice at -20 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xcore.x212.qnpn13g2)
- Slow process, cold, 3.6 V, buffer_pm_20p at slow cload=20p rsel=1 vdd=3.6: missing deg, MISSING (ngspice at -20 C: Error: Transient op failed, timestep too small; ngspice at -20 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xcore.x212:npn13g2_nx_vbic-instance q.xdut.xcore.x212.qnpn13g2)

## signoff's own lines

Row verdicts and messages as signoff printed them.

Slow process, hot, 3.0 V:

```
row function_typ, met on the schematic: 0.6234161 % (at most 1) at slow rsel=0 temp=85.0; 6 values from 0.61689 to 0.62342
row function_corners, met on the schematic: 0.6234161 % (at most 2) at slow rsel=0 temp=85.0; 6 values from 0.61689 to 0.62342
row startup, met on the schematic: 60.85291 us (at most 150) at slow rsel=1 temp=85.0; 4 values from 60.651 to 60.853
row rsel_settling, met on the schematic: 0.8787813 us (at most 5) at slow rsel=0 temp=85.0; 4 values from 0.75313 to 0.87878
row supply_current, met on the schematic: 194.1468 uA (at most 200) at slow rsel=0 temp=85.0; 2 values from 194.01 to 194.15
row noise_100k, met on the schematic: 84.06444 nV/rtHz (at most 150) at slow temp=85.0
row noise_integrated, met on the schematic: 111.1614 uV (at most 120) at slow temp=85.0
row psrr, met on the schematic: 70.03377 dB (at least 45) at slow rsel=1 temp=85.0; 2 values from 70.034 to 72.274
row ea_stability, met on the schematic: 77.88423 deg (at least 45) at slow cload=20p rsel=1 temp=85.0; 4 values from 77.884 to 84.234
row buffer_stability, met on the schematic: 77.05157 deg (at least 45) at slow cload=20p rsel=1 temp=85.0; 4 values from 77.052 to 118.59
row buffer_pm_20p, met on the schematic: 77.05157 deg (at least 60) at slow cload=20p rsel=1 temp=85.0; 2 values from 77.052 to 77.602
```

Fast process, cold, 3.6 V:

```
row function_typ, met on the schematic: 0.3335529 % (at most 1) at fast rsel=1 temp=-20.0; 6 values from 0.32665 to 0.33355
row function_corners, met on the schematic: 0.3335529 % (at most 2) at fast rsel=1 temp=-20.0; 6 values from 0.32665 to 0.33355
row startup, met on the schematic: 38.04972 us (at most 150) at fast rsel=1 temp=-20.0; 4 values from 37.98 to 38.05
row rsel_settling, met on the schematic: 0.9460545 us (at most 5) at fast rsel=0 temp=-20.0; 4 values from 0.53591 to 0.94605
row supply_current, met on the schematic: 168.6346 uA (at most 200) at fast rsel=0 temp=-20.0; 2 values from 168.56 to 168.63
row noise_100k, met on the schematic: 81.16001 nV/rtHz (at most 150) at fast temp=-20.0
row noise_integrated, met on the schematic: 91.40745 uV (at most 120) at fast temp=-20.0
row psrr, met on the schematic: 69.84718 dB (at least 45) at fast rsel=1 temp=-20.0; 2 values from 69.847 to 72.273
row ea_stability, met on the schematic: 77.17929 deg (at least 45) at fast cload=2p rsel=1 temp=-20.0; 4 values from 77.179 to 77.426
row buffer_stability, met on the schematic: 63.29248 deg (at least 45) at fast cload=20p rsel=1 temp=-20.0; 4 values from 63.292 to 111.77
row buffer_pm_20p, met on the schematic: 63.29248 deg (at least 60) at fast cload=20p rsel=1 temp=-20.0; 2 values from 63.292 to 65.955
```

Fast process, hot, 3.0 V:

```
row function_typ, met on the schematic: 0.435553 % (at most 1) at fast rsel=1 vdd=3.0; 4 values from 0.42518 to 0.43555
row function_corners, met on the schematic: 0.435553 % (at most 2) at fast rsel=1 vdd=3.0; 4 values from 0.42518 to 0.43555
row startup, met on the schematic: 30.98679 us (at most 150) at fast rsel=1 vdd=3.0; 4 values from 30.918 to 30.987
row rsel_settling, met on the schematic: 0.6621282 us (at most 5) at fast rsel=1 vdd=3.0; 4 values from 0.55458 to 0.66213
row supply_current, missed on the schematic: 236.5806 uA (at most 200) at fast rsel=0 vdd=3.0; 2 values from 236.41 to 236.58, 2 outside
row noise_100k, met on the schematic: 111.582 nV/rtHz (at most 150) at fast vdd=3.0
row noise_integrated, met on the schematic: 114.9174 uV (at most 120) at fast vdd=3.0
row psrr, met on the schematic: 69.27896 dB (at least 45) at fast rsel=1 vdd=3.0; 2 values from 69.279 to 71.601
row ea_stability, met on the schematic: 75.92269 deg (at least 45) at fast cload=20p rsel=1 vdd=3.0; 4 values from 75.923 to 76.175
row buffer_stability, met on the schematic: 67.5968 deg (at least 45) at fast cload=20p rsel=1 vdd=3.0; 4 values from 67.597 to 115.87
row buffer_pm_20p, met on the schematic: 67.5968 deg (at least 60) at fast cload=20p rsel=1 vdd=3.0; 2 values from 67.597 to 69.288
```

Slow process, cold, 3.6 V:

```
row function_typ, met on the schematic: 0.4017114 % (at most 1) at slow rsel=1 vdd=3.6; 6 values from 0.39406 to 0.40171
row function_corners, met on the schematic: 0.4017114 % (at most 2) at slow rsel=1 vdd=3.6; 6 values from 0.39406 to 0.40171
row startup, met on the schematic: 75.2684 us (at most 150) at slow rsel=1 vdd=3.6; 4 values from 75.107 to 75.268
row rsel_settling, met on the schematic: 0.957204 us (at most 5) at slow rsel=1 vdd=3.6; 4 values from 0.85394 to 0.9572
row supply_current, met on the schematic: 138.2652 uA (at most 200) at slow rsel=0 vdd=3.6; 2 values from 138.2 to 138.27
row noise_100k, met on the schematic: 68.48485 nV/rtHz (at most 150) at slow vdd=3.6
row noise_integrated, met on the schematic: 91.90738 uV (at most 120) at slow vdd=3.6
row psrr, met on the schematic: 70.20354 dB (at least 45) at slow rsel=1 vdd=3.6; 2 values from 70.204 to 72.874
row ea_stability, met on the schematic: 83.22537 deg (at least 45) at slow cload=20p rsel=0 vdd=3.6; 4 values from 83.225 to 85.215
row buffer_stability, not measured: 1 of 4 runs gave no value: at slow cload=20p rsel=1 vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 14 more; see build/records/crossing_slow_high/spec/loop_buffer/slow_cload_20p_rsel_1_vdd_3.6/run.log
row buffer_pm_20p, not measured: 1 of 2 runs gave no value: at slow cload=20p rsel=1 vdd=3.6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 14 more; see build/records/crossing_slow_high/spec/loop_buffer/slow_cload_20p_rsel_1_vdd_3.6/run.log
```

Slow MOS with fast passives, hot, 3.0 V:

```
row function_typ, met on the schematic: 0.4296246 % (at most 1) at ss_bcs_hot rsel=1; 4 values from 0.41933 to 0.42962
row function_corners, met on the schematic: 0.4296246 % (at most 2) at ss_bcs_hot rsel=1; 4 values from 0.41933 to 0.42962
row startup, met on the schematic: 31.2051 us (at most 150) at ss_bcs_hot rsel=1; 4 values from 31.115 to 31.205
row rsel_settling, met on the schematic: 0.6761505 us (at most 5) at ss_bcs_hot rsel=0; 4 values from 0.54807 to 0.67615
row supply_current, missed on the schematic: 236.0779 uA (at most 200) at ss_bcs_hot rsel=0; 2 values from 235.91 to 236.08, 2 outside
row noise_100k, met on the schematic: 111.7046 nV/rtHz (at most 150) at ss_bcs_hot
row noise_integrated, met on the schematic: 117.9407 uV (at most 120) at ss_bcs_hot
row tc, met on the schematic: 11.33231 ppm/C (at most 60) at ss_bcs_hot rsel=1 vdd=3.0; 4 values from 10.904 to 11.332
row psrr, met on the schematic: 68.63423 dB (at least 45) at ss_bcs_hot rsel=1; 2 values from 68.634 to 71.005
row ea_stability, met on the schematic: 74.36837 deg (at least 45) at ss_bcs_hot cload=2p rsel=0; 4 values from 74.368 to 74.572
row buffer_stability, met on the schematic: 66.21078 deg (at least 45) at ss_bcs_hot cload=20p rsel=1; 4 values from 66.211 to 116.06
row buffer_pm_20p, met on the schematic: 66.21078 deg (at least 60) at ss_bcs_hot cload=20p rsel=1; 2 values from 66.211 to 67.862
```

Fast MOS with slow passives, cold, 3.6 V:

```
row function_typ, met on the schematic: 0.4003033 % (at most 1) at ff_wcs_cold rsel=1; 6 values from 0.39264 to 0.4003
row function_corners, met on the schematic: 0.4003033 % (at most 2) at ff_wcs_cold rsel=1; 6 values from 0.39264 to 0.4003
row startup, met on the schematic: 75.03026 us (at most 150) at ff_wcs_cold rsel=1; 4 values from 74.949 to 75.03
row rsel_settling, met on the schematic: 0.9485879 us (at most 5) at ff_wcs_cold rsel=1; 4 values from 0.85154 to 0.94859
row supply_current, met on the schematic: 138.6744 uA (at most 200) at ff_wcs_cold rsel=0; 2 values from 138.61 to 138.67
row noise_100k, met on the schematic: 67.73082 nV/rtHz (at most 150) at ff_wcs_cold
row noise_integrated, met on the schematic: 87.73758 uV (at most 120) at ff_wcs_cold
row tc, met on the schematic: 20.6494 ppm/C (at most 60) at ff_wcs_cold rsel=0 vdd=3.6; 4 values from 20.312 to 20.649
row psrr, met on the schematic: 70.72827 dB (at least 45) at ff_wcs_cold rsel=1; 2 values from 70.728 to 73.213
row ea_stability, met on the schematic: 87.98421 deg (at least 45) at ff_wcs_cold cload=2p rsel=0; 4 values from 87.984 to 88.337
row buffer_stability, met on the schematic: 74.7473 deg (at least 45) at ff_wcs_cold cload=20p rsel=1; 4 values from 74.747 to 117.26
row buffer_pm_20p, met on the schematic: 74.7473 deg (at least 60) at ff_wcs_cold cload=20p rsel=1; 2 values from 74.747 to 75.484
```
