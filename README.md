# clovref

clovref is a low-noise, range-programmable bandgap reference hard macro for IHP SG13G2. It delivers a buffered VREF of 1.5 V or 2.0 V, chosen by pin RSEL, from one 3.0 to 3.6 V supply over -20 to 85 C, into 2 to 20 pF. A PTAT core with a two-stage error amplifier makes VBG_RAW at the npn13G2 zero-TC point (about 1.044 V), an RC filter of about 16 kHz removes most of the core's noise, and a two-stage buffer with a switched rhigh ladder scales VBG to VREF. EN low cuts every bias and pulls VREF to VSS. There is no trim.

```
EN ──► enable ── PDN, PDN_B to every block

       startup ◄── PG ──► core ──── VBG_RAW ───► noise_filter
     (PMOS copy of         (ptat_core,                  │ VBG
      the core current,     error_amp)                  ▼
      weak PG pull-down)        │ IBIAS ───────────► buffer ──────┬──► VREF
                                                     VBG   INN    │    2 to 20 pF
                                                            ▲     │
RSEL ───────────────────────────────────────► range_ladder ─┘ ◄───┘
                                             (23 rhigh units, taps 16 and 12)
```

| Block | Source | Contents |
|---|---|---|
| ptat_core | circuits/ptat_core.sch | units of 16 npn13G2 instances: Q1 16, Q2 128, Q3 16; R of 5 and kR of 35.5 equal rppd units (k = 7.1); cascoded PMOS mirror of 15/8 um units, 10 uA a branch, with IBIAS and NBIAS copies |
| error_amp | circuits/error_amp.sch | folded PMOS pair (320/4 um a side) in an NWell of its own, fold sinks and mirror loads degenerated in rppd, PMOS common-source second stage of 20 uA driving PG, 3.75 pF Miller capacitor with a 65 kOhm zero |
| startup | circuits/startup.sch | quarter-size sense copy of the core current against a 0.6 uA rhigh reference, weak PG pull-down |
| noise_filter | circuits/noise_filter.sch | 483 kOhm rhigh and 20 pF cap_cmim, both ends held at VSS while PDN |
| buffer | circuits/buffer.sch | two-stage Miller amplifier, PMOS input pair, NMOS output stage with a 50 uA PMOS source |
| range_ladder | circuits/range_ladder.sch | 23 rhigh units of 4.3 kOhm, NMOS tap switches driven in antiphase from RSEL |
| enable | circuits/enable.sch | two inverters making PDN and PDN_B from EN |
| core | circuits/core.spice, layout/core.tcl | ptat_core and error_amp, the drawn block, with the amplifier's output PG_OUT and the gates on PG as separate pins |
| clovref | circuits/clovref.spice | the top level (ports VDD VSS EN RSEL VREF), which closes both loops of clovref_open, the list of blocks and routes that the loop-gain benches probe |

## Results

Every figure below comes from ngspice on the schematic netlists (xschem netlists of the leaf schematics, with the kit's devices and estimated wire loads), through `signoff sim signoff/clovref.toml BENCH --corner C` on 2026-12-25. Nothing here comes from a layout or from a model. Limits are those of the specification.

| Row of the specification | Limit | tt | slow | fast |
|---|---|---|---|---|
| VREF error after power-up, both ranges (function) | at most 1% at tt, 2% at every corner | 0.11% | 0.30% | 0.59% |
| Start-up to 1% after the ramp, start and restart (function) | at most 150 us | 49.3 us | 74.0 us | 30.1 us |
| RSEL settling to 0.1%, 10 pF (function) | at most 5 us | 0.76 us | 0.96 us | 0.60 us |
| Supply current, enabled (function) | at most 200 uA at tt | 165 uA | 126 uA (not judged) | 219 uA (not judged) |
| Spot noise at 100 kHz, 2.0 V range (noise) | at most 150 nV/rtHz | 85.7 | 70.4 | 119.8 |
| Integrated noise, 100 Hz to 1 MHz (noise, stretch) | at most 120 uV | 136 uV | 122 uV | 151 uV |
| Box TC, -20 to 85 C, 3.0 and 3.6 V, both ranges (tc) | at most 60 ppm/C | 6.6 | 17.1 | 14.8 |
| Mismatch, sigma over mean, 30 samples (mismatch) | at most 1.5% | 1.06% | tt only | tt only |
| Supply rejection at 10 kHz, 50 ohm (psrr) | at least 45 dB | 50.0 dB | 50.4 dB | 50.0 dB |
| Error amplifier loop phase margin, 2 and 20 pF (loop_ea) | at least 45 deg | 76.3 | 81.6 | 69.9 |
| Buffer loop phase margin, 2 and 20 pF (loop_buffer) | at least 45 deg | 65.2 | 66.8 | 61.8 |
| Buffer phase margin at 20 pF (loop_buffer, stretch) | at least 60 deg | 65.2 | 66.8 | 61.8 |
| Model against transistors (model) | at most 3 mV | not built | | |
| Restart after 1 us and 1 ms EN-low pulses and a supply dip (restart, project row) | at most 150 us | 49.4 us | 73.9 us | 30.1 us |

Each cell is the worst value over the row's conditions at that corner. VBG_RAW reads 1.0424 V at tt, 1.0466 V at slow and 1.0374 V at fast.

A whole `signoff run signoff/clovref.toml` through .ci/run on a clean clone (5 to 9 minutes on 8 cores in three runs on 2026-12-25, the last of commit 950716e in 5 min 5 s) gave the same worst values, caught the planted start-up fault, and ended SIGNOFF OPEN with only the model row open. Rows not met and parts not built yet are listed in signoff/pending, which CI prints.

## Use

```
make          # netlists the schematics and runs the function bench at tt, both ranges
make check    # what CI runs: netlists, the drawn core and its extraction, the tests, then signoff run on both configurations
make records  # the long sweeps outside CI, written under doc/records/ (about 1.5 hours on 8 cores)
make plots    # the datasheet's curves and the picture of the drawn core (needs matplotlib)
```

The project needs these tools on the path: xschem, ngspice, Magic, Netgen, Python 3 with numpy and pytest, KLayout's Python module (in $PYTHON_EXE, for the layout script's rppd marker and the layout picture), and `signoff`, the sign-off command of this machine. `signoff run signoff/core.toml` judges the drawn core (DRC in the kit's decks, LVS in Magic and Netgen, extraction, and the core_tc bench); `signoff run signoff/clovref.toml` runs every bench of the macro at the corners of signoff/clovref.limits.toml, with the extracted core and the other blocks as schematics, and judges each figure. Only a last line of SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Folder | Holds |
|---|---|
| circuits/ | leaf schematics and symbols, core.spice, clovref.spice, and the scripts that typed out the regular parts of ptat_core.sch (its bipolar arrays) and all of noise_filter.sch |
| layout/ | core.tcl, the Magic script that draws the core |
| benches/ | one ngspice deck a bench, the Tian probe, and measure.py, which turns each bench's data into figures |
| signoff/ | clovref.toml and core.toml, the locked clovref.limits.toml and core.limits.toml, and pending |
| tests/ | tests of measure.py and of the records' summariser, their cases in cases/, and the planted faults in faults/ |
| doc/ | the datasheet, the design review table, failure notes, the resistor noise check, the plots and their scripts, and records/ with the long sweeps |
