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
| buffer | circuits/buffer.sch | two-stage Miller amplifier, PMOS input pair, NMOS output stage with a 50 uA PMOS source, and a follower that holds the output NMOS's gate near its working level while VREF slews or VDD dips |
| range_ladder | circuits/range_ladder.sch | 23 rhigh units of 4.3 kOhm, NMOS tap switches driven in antiphase from RSEL |
| enable | circuits/enable.sch | two inverters making PDN and PDN_B from EN |
| core | circuits/core.spice, layout/core.tcl | ptat_core and error_amp, the first drawn cell, with the amplifier's output PG_OUT and the gates on PG as separate pins |
| periphery | circuits/periphery.spice, layout/periphery.tcl | startup, noise_filter, buffer, range_ladder and enable, the second drawn cell, with the ladder's tap TAP and the buffer's input INN as separate pins |
| clovref | circuits/clovref.spice, layout/clovref.tcl | the top level (ports VDD VSS EN RSEL VREF), which closes both loops of clovref_open, the two cells that the loop-gain benches probe; drawn as the two cells, their routes and a VDD and VSS ring, with a LEF abstract |
| model | model/clovref.sv | real-number SystemVerilog model for Icarus Verilog, whose parameters the model bench fits to block simulations at each corner (see the datasheet) |

## Results

Every figure below comes from the clean-clone CI run of commit 0517bda on 2026-12-25 (`.ci/run`, which runs `make check`: 26 min on 8 cores, ending SIGNOFF PASS for both signoff/core.toml and signoff/clovref.toml). In every bench the core (ptat_core and error_amp) is the netlist extracted by Magic from the drawn layout, with the other blocks as xschem netlists of their schematics (the kit's devices and estimated wire loads). Only the model row compares the model with that circuit. Limits are those of the specification; the tc_mismatch, restart and core_tc rows are the project's own.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| VREF error after power-up, both ranges (function) | at most 1% at tt, 2% at every corner | 0.025% | 0.40% | 0.43% |
| Start-up to 1% after the ramp (function) | at most 150 us | 50.4 us | 75.8 us | 30.8 us |
| RSEL settling to 0.1%, 10 pF (function) | at most 5 us | 0.78 us | 0.97 us | 0.65 us |
| Supply current, enabled (function) | at most 200 uA at tt | 179.5 uA | not judged | not judged |
| Spot noise at 100 kHz, 2.0 V range (noise) | at most 150 nV/rtHz | 80.4 | 68.4 | 110.5 |
| Integrated noise, 100 Hz to 1 MHz (noise, stretch) | at most 120 uV | 99.6 uV | 91.4 uV | 113.7 uV |
| Box TC, -20 to 85 C, 3.0 and 3.6 V, both ranges (tc) | at most 60 ppm/C | 7.0 | 21.1 | 11.8 |
| Box TC of each of 30 mismatch samples, 2.0 V range, 3.3 V (tc_mismatch) | at most 60 ppm/C | 41.9 (worst sample) | records | records |
| Mismatch, sigma over mean, 30 samples (mismatch) | at most 1.5% | 0.69% | records | records |
| Supply rejection at 10 kHz, 50 ohm (psrr) | at least 45 dB | 69.6 dB | 70.7 dB | 69.3 dB |
| Error amplifier loop phase margin, 2 and 20 pF (loop_ea) | at least 45 deg | 79.2 | 85.2 | 75.9 |
| Buffer loop phase margin, 2 and 20 pF (loop_buffer) | at least 45 deg | 71.6 | 73.2 | 67.8 |
| Buffer phase margin at 20 pF (loop_buffer, stretch) | at least 60 deg | 71.6 | 73.2 | 67.8 |
| Model against the whole circuit, -20 to 85 C, both ranges (model) | at most 3 mV at tt | 0.016 mV | 0.011 mV (records) | 0.020 mV (records) |
| Restart after 1 us and 1 ms EN-low pulses and a supply dip (restart) | at most 150 us | 50.3 us | 75.5 us | 30.7 us |
| VBG_RAW box TC of the extracted core, 3.0 and 3.6 V (core_tc, signoff/core.toml) | at most 60 ppm/C | 6.8 | 20.8 | 11.5 |

Each cell is the worst value over the row's conditions at that corner. The same run caught the three planted faults: the open start-up pull-down failed the startup row, the ranges swapped at the top level failed the model row, and the Q2 emitter left off its strap failed LVS. signoff runs the model bench at tt alone, where the row holds; its slow and fast figures come from the same bench run by `make model-records` at those corners (doc/records/model_tc.md).

The drawn core is 174.5 by 331.6 um, 57,871 um2 (core.area_um2 of signoff/core.toml), with zero DRC errors in the kit's decks and an LVS match in Magic and Netgen (252 devices and 8 ports). `make layout` draws it from layout/core.tcl.

![The drawn core](doc/core_layout.png)

The long sweeps of `make records` are in doc/records/, each with its command, date and netlist (the same extracted core). Mismatch over 300 samples at tt and 30 at slow and fast reads 0.62%, 0.62% and 0.80% sigma over mean. The TC of 30 mismatch samples reads at worst 59.98 ppm/C at slow (29 of 30 samples; sample 30 stopped in ngspice) and 43.4 ppm/C at fast. The 1 C sweep reads 6.99, 21.14 and 11.76 ppm/C at worst at tt, slow and fast. At the six corner crossings every row is met, except that one loop_buffer run of the slow process at 3.6 V stopped in ngspice, and supply current, which the specification holds at tt only, reads up to 236.6 uA with the fast process hot at 3.0 V. The mismatch, TC-over-mismatch and 1 C records were run before the buffer's Miller capacitor grew from 5.4 to 6.5 pF (see the failure notes); they are operating points, which a capacitor does not move. The crossings were run after it.

The model records use the model with parameters from block simulations at each corner: in 1 C steps its box TC reads 6.9, 21.0 and 11.5 ppm/C at worst at tt, slow and fast, and the largest 0.1 to 10 Hz noise of 10 seeds in the 2.0 V range is 464, 413 and 530 uV peak to peak.

The datasheet (doc/datasheet.md) gives the electrical characteristics, curves and the use of the model, with the run behind each figure.

Rows not met, records that stopped, and parts not built yet are listed in signoff/pending, which CI prints.

## Use

```
make          # netlists the schematics and runs the function bench at tt, both ranges
make check    # what CI runs: netlists, the drawn cells, the macro and its LEF, the core's extraction, the tests, then signoff run on all four configurations
make records  # the long sweeps outside CI, written under doc/records/ (about 2 h on 8 cores)
make model-records  # only the two records that use the model (about 15 min)
make plots    # the datasheet's curves and the pictures of the drawn core and macro (needs matplotlib, about 30 min)
```

The project needs these tools on the path: xschem, ngspice, Magic, Netgen, Icarus Verilog 13 (iverilog and vvp), Python 3 with numpy and pytest (and matplotlib for `make plots`), KLayout's Python module (in $PYTHON_EXE, for the layout scripts' resistor marker layers and pin read-back, and the layout pictures), and `signoff`, the sign-off command of this machine. Four configurations are judged by it:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/core.toml | analog | the drawn core: DRC in the kit's decks, LVS in Magic and Netgen, extraction, and the core_tc bench |
| signoff/periphery.toml | analog | the drawn periphery: DRC, LVS, extraction, the periphery_noise bench, and the planted tap fault |
| signoff/clovref.toml | models | every row of the specification and the project's own rows, at the corners of signoff/clovref.limits.toml, with both cells as extracted |
| signoff/macro.toml | analog | the whole macro: DRC, LVS, the LEF abstract, and the macro_function bench on its flat extraction |

Only a last line of SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Folder | Holds |
|---|---|
| circuits/ | leaf schematics and symbols, core.spice, periphery.spice, clovref.spice, and the scripts that typed out the regular parts of ptat_core.sch (its bipolar arrays) and all of noise_filter.sch |
| layout/ | core.tcl, periphery.tcl and clovref.tcl, the Magic scripts that draw the two cells and the macro |
| benches/ | one ngspice deck a bench (tc.sp serves tc, core_tc and the records' tc_fine, by its step parameter), the Tian probe, and measure.py, which turns each bench's data into figures |
| model/ | clovref.sv, its testbenches, and characterise.py with its decks, the model bench that fits the parameters and compares the model with the whole circuit |
| signoff/ | clovref.toml, core.toml, periphery.toml and macro.toml, the locked limits files that they include, and pending |
| tests/ | tests of measure.py, of the model and its bench, and of the records' scripts, their cases in cases/, and the planted faults in faults/ |
| doc/ | the datasheet, the design review table, failure notes, the resistor noise check, the plots and their scripts, and records/ with the long sweeps |
