# Recorded sweeps

These records hold the long sweeps of clovref that CI does not run: mismatch with 300 samples and at the slow and fast corners, TC over mismatch, TC in 1 C steps, the corner crossings, and the model's TC and 0.1 to 10 Hz noise. `make records` runs them through doc/records/record.sh, which writes the transistor-level files below from signoff's spec/values.csv with summarise.py and the model's files with model_records.py, and a stage can be run alone (`bash doc/records/record.sh crossings`, or `make model-records` for the two model stages). Runs are left in build/records. Each file quotes the netlist (schematic or extracted) that signoff reported for its runs.

| File | Record | Command | Started (UTC) | Wall time |
|---|---|---|---|---|
| [mismatch.md](mismatch.md) | VREF mismatch | `signoff sim doc/records/crossings.toml mismatch --corner tt --samples 300 -j 8 --out build/records/mismatch_tt` | 2026-12-25T17:26:47Z | 26.1 min |
| [mismatch.md](mismatch.md) | VREF mismatch | `signoff sim doc/records/crossings.toml mismatch --corner slow --samples 30 -j 8 --out build/records/mismatch_slow` | 2026-12-25T17:52:56Z | 4.3 min |
| [mismatch.md](mismatch.md) | VREF mismatch | `signoff sim doc/records/crossings.toml mismatch --corner fast --samples 30 -j 8 --out build/records/mismatch_fast` | 2026-12-25T17:57:12Z | 2.1 min |
| [tc_mismatch.md](tc_mismatch.md) | Temperature coefficient over mismatch | `signoff sim doc/records/crossings.toml tc_samples --corner slow --samples 30 -j 8 --out build/records/tc_mismatch_slow` | 2026-12-25T16:33:11Z | 12.7 min |
| [tc_mismatch.md](tc_mismatch.md) | Temperature coefficient over mismatch | `signoff sim doc/records/crossings.toml tc_samples --corner fast --samples 30 -j 8 --out build/records/tc_mismatch_fast` | 2026-12-25T16:45:52Z | 7.3 min |
| [tc_fine.md](tc_fine.md) | Temperature coefficient in 1 C steps | `signoff sim doc/records/crossings.toml tc_fine --corner tt,slow,fast --samples 0 -j 8 --out build/records/tc_fine` | 2026-12-25T16:53:10Z | 33.6 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner slow --at temp=85 --samples 0 -j 8 --out build/records/crossing_slow_hot` | 2026-12-25T18:02:01Z | 1.8 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner fast --at temp=-20 --samples 0 -j 8 --out build/records/crossing_fast_cold` | 2026-12-25T18:03:46Z | 1.9 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner fast --at vdd=3.0 --samples 0 -j 8 --out build/records/crossing_fast_low` | 2026-12-25T18:05:43Z | 1.6 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner slow --at vdd=3.6 --samples 0 -j 8 --out build/records/crossing_slow_high` | 2026-12-25T18:07:19Z | 9.0 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise tc --corner ss_bcs_hot --samples 0 -j 8 --out build/records/crossing_ss_bcs_hot` | 2026-12-25T18:16:18Z | 2.3 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise tc --corner ff_wcs_cold --samples 0 -j 8 --out build/records/crossing_ff_wcs_cold` | 2026-12-25T18:18:38Z | 2.9 min |
| [model_tc.md](model_tc.md) | Temperature coefficient of the model in 1 C steps | `signoff sim signoff/clovref.toml model --corner tt -j 2 --out build/records/model_tt` | 2026-12-25T21:13:20Z | 3.7 min |
| [model_tc.md](model_tc.md) | Temperature coefficient of the model in 1 C steps | `signoff sim signoff/clovref.toml model --corner slow -j 2 --out build/records/model_slow` | 2026-12-25T21:17:03Z | 4.3 min |
| [model_tc.md](model_tc.md) | Temperature coefficient of the model in 1 C steps | `signoff sim signoff/clovref.toml model --corner fast -j 2 --out build/records/model_fast` | 2026-12-25T21:21:24Z | 3.0 min |
| [model_noise.md](model_noise.md) | VREF noise from 0.1 to 10 Hz, model | `signoff sim signoff/clovref.toml model --corner tt -j 2 --out build/records/model_tt` | 2026-12-25T21:13:20Z | 3.7 min |
| [model_noise.md](model_noise.md) | VREF noise from 0.1 to 10 Hz, model | `signoff sim signoff/clovref.toml model --corner slow -j 2 --out build/records/model_slow` | 2026-12-25T21:17:03Z | 4.3 min |
| [model_noise.md](model_noise.md) | VREF noise from 0.1 to 10 Hz, model | `signoff sim signoff/clovref.toml model --corner fast -j 2 --out build/records/model_fast` | 2026-12-25T21:21:24Z | 3.0 min |
