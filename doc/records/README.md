# Recorded sweeps

These records hold the long sweeps of clovref that CI does not run: mismatch with 300 samples and at the slow and fast corners, TC over mismatch, TC in 1 C steps, and the corner crossings. `make records` runs them through doc/records/record.sh, which writes each file below from signoff's spec/values.csv with summarise.py, and a stage can be run alone (`bash doc/records/record.sh crossings`). Runs are left in build/records. Each file quotes the netlist (schematic or extracted) that signoff reported for its runs.

| File | Record | Command | Started (UTC) | Wall time |
|---|---|---|---|---|
| [mismatch.md](mismatch.md) | VREF mismatch | `signoff sim doc/records/crossings.toml mismatch --corner tt --samples 300 -j 2 --out build/records/mismatch_tt` | 2026-12-25T14:09:22Z | 0.0 min |
| [mismatch.md](mismatch.md) | VREF mismatch | `signoff sim doc/records/crossings.toml mismatch --corner slow --samples 30 -j 2 --out build/records/mismatch_slow` | 2026-12-25T14:09:23Z | 0.0 min |
| [mismatch.md](mismatch.md) | VREF mismatch | `signoff sim doc/records/crossings.toml mismatch --corner fast --samples 30 -j 2 --out build/records/mismatch_fast` | 2026-12-25T14:09:23Z | 0.0 min |
| tc_mismatch.md | Temperature coefficient over mismatch | not run yet |  |  |
| tc_fine.md | Temperature coefficient in 1 C steps | not run yet |  |  |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner slow --at temp=85 --samples 0 -j 2 --out build/records/crossing_slow_hot` | 2026-12-25T14:34:51Z | 8.4 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner fast --at temp=-20 --samples 0 -j 2 --out build/records/crossing_fast_cold` | 2026-12-25T14:43:18Z | 7.4 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner fast --at vdd=3.0 --samples 0 -j 2 --out build/records/crossing_fast_low` | 2026-12-25T14:50:40Z | 7.0 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise --corner slow --at vdd=3.6 --samples 0 -j 2 --out build/records/crossing_slow_high` | 2026-12-25T14:57:37Z | 10.1 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise tc --corner ss_bcs_hot --samples 0 -j 2 --out build/records/crossing_ss_bcs_hot` | 2026-12-25T15:07:44Z | 13.9 min |
| [crossings.md](crossings.md) | Corner crossings | `signoff sim doc/records/crossings.toml function loop_ea loop_buffer psrr noise tc --corner ff_wcs_cold --samples 0 -j 2 --out build/records/crossing_ff_wcs_cold` | 2026-12-25T15:21:36Z | 16.1 min |
