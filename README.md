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
| model | model/clovref.sv | real-number SystemVerilog model for Icarus Verilog, whose parameters the model bench fits to simulations of the two drawn cells at each corner (see the datasheet) |

## Results

Every figure below comes from the clean-clone CI run of commit 0df673d on 2026-12-27 (`.ci/run`, which runs `make check` on a fresh clone with an empty HOME; 85.1 min on 8 cores with no other job, ending SIGNOFF PASS for each of the four configurations), read from its run folders and values files. The rows of signoff/clovref.toml simulate both drawn cells, the core (ptat_core and error_amp) and the periphery (startup, noise_filter, buffer, range_ladder and enable), as Magic extracts them from their layouts with their wiring capacitance, joined by circuits/clovref.spice without the top-level routes. core_tc simulates the extracted core with the periphery as xschem netlists of its schematics, periphery_noise the extracted periphery with the core as schematics, and macro_function the flat extraction of the whole drawn macro, its routes and rings included. Only the model row compares the model with the circuit. Limits are those of the specification; the tc_mismatch, restart, rsel_overshoot, dip_overshoot and core_tc rows are the project's own.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| VREF error after power-up, both ranges (function) | at most 1% at tt, 2% at every corner | 0.021% | 0.40% | 0.48% |
| Start-up to 1% after the ramp (function) | at most 150 us | 50.4 us | 75.7 us | 30.8 us |
| RSEL settling to 0.1%, 10 pF (function) | at most 5 us | 0.77 us | 0.96 us | 0.60 us |
| Supply current, enabled (function) | at most 200 uA at tt | 180.8 uA | not judged | not judged |
| Spot noise at 100 kHz, 2.0 V range (noise) | at most 150 nV/rtHz | 80.5 | 68.5 | 110.3 |
| Integrated noise, 100 Hz to 1 MHz (noise, stretch) | at most 120 uV | 100.3 uV | 92.6 uV | 114.0 uV |
| Box TC, -20 to 85 C, 3.0 and 3.6 V, both ranges (tc) | at most 60 ppm/C | 6.9 | 21.0 | 11.6 |
| Box TC of each of 30 mismatch samples, 2.0 V range, 3.3 V (tc_mismatch) | at most 60 ppm/C | 43.5 (worst sample) | records | records |
| Mismatch, sigma over mean, 30 samples (mismatch) | at most 1.5% | 0.63% | records | records |
| Supply rejection at 10 kHz, 50 ohm (psrr) | at least 45 dB | 70.2 dB | 67.4 dB | 75.4 dB |
| Error amplifier loop phase margin, 2 and 20 pF (loop_ea) | at least 45 deg | 81.7 | 85.5 | 76.1 |
| Buffer loop phase margin, 2 and 20 pF (loop_buffer) | at least 45 deg | 71.9 | 73.7 | 68.6 |
| Buffer phase margin at 20 pF (loop_buffer, stretch) | at least 60 deg | 71.9 | 73.7 | 68.6 |
| Model against the whole circuit, off the fit's points, 3.0 and 3.6 V, both ranges (model) | at most 3 mV at tt | 0.053 mV | not run | not run |
| Restart after 1 us and 1 ms EN-low pulses and a supply dip, 2, 10 and 20 pF (restart) | at most 150 us | 50.4 us | 75.6 us | 30.8 us |
| Overshoot after a rising RSEL edge, 2, 10 and 20 pF (overshoot, rsel_overshoot) | at most 2% | 0.59% | 0.49% | 0.67% |
| Overshoot after the restart bench's supply dip, both ranges, 2, 10 and 20 pF (restart, dip_overshoot) | at most 5% | 4.02% | 4.02% | 1.60% |
| VBG_RAW box TC of the extracted core, 3.0 and 3.6 V (core_tc, signoff/core.toml) | at most 60 ppm/C | 6.8 | 20.8 | 11.5 |
| Spot noise at 100 kHz of the extracted periphery (periphery_noise, signoff/periphery.toml) | at most 150 nV/rtHz | 80.7 | 68.3 | 110.7 |
| VREF error of the whole extracted macro, both ranges (macro_function, signoff/macro.toml) | at most 2% | 0.016% | 0.40% | 0.48% |

Each cell is the worst value over the row's conditions at that corner. The overshoot after an RSEL edge comes from 20 pF at every corner, and is under 0.001% at 2 and 10 pF. The overshoot after the dip is worst in the 2.0 V range with 2 pF. The noise at fast is sensitive to the core's wiring: the circuit of the CI run of 2a20d45, whose extracted core differed only in wiring capacitance (three to VSS 1 to 2% larger, at VA and the Q2 and Q3 nodes, where the collector-base straps were 20 nm wider, and one between VA and Q2 0.03% larger), read 117.6 nV/rtHz and 121.9 uV there, over the stretch limit of 120 uV. In hand runs of the noise bench at fast on both netlists (signoff sim, 2026-12-27), every core device gives about 12% less noise at VREF at 100 kHz on the present one, the whole spectrum is 6.6 to 8.2% lower from 141 Hz to 56 kHz, and the core's node voltages after the power-up agree to 8 digits; the cause is not found. The same run caught the four planted faults: the start-up pull-down tied to VSS in the schematic and the drawn periphery failed the startup row, RSEL inverted ahead of the periphery at the top level failed the model row, the Q2 emitter left off its strap failed LVS of the core, and the 2.0 V tap moved by one ladder unit failed LVS of the periphery. signoff runs the model bench at tt alone.

## Layout

`make layout` runs three Magic scripts into build/layout/. layout/core.tcl and layout/periphery.tcl draw the two cells, and layout/clovref.tcl reads their GDS back unchanged, places the periphery 4 um right of the core with its left-edge pins level with the core's right-edge pins, joins them on straight Metal4 runs, joins PG_OUT to PG and TAP to INN, and draws a VDD ring inside a VSS ring (2 um wide, Metal3 along x and Metal5 along y). A p+ substrate tap runs under the whole VSS ring, on Metal1 all round and joined to the ring's Metal3 along the top and bottom. Magic writes the macro's GDS and its LEF abstract, build/layout/clovref.lef, in which the blockages cover the whole macro on every routing layer from Metal1 to TopMetal2 and leave only the pins open, so that a chip router keeps off VBG and the bipolar array. The three scripts draw their devices with the procedures of layout/devices.tcl.

| Cell | Size | Area | DRC | LVS |
|---|---|---|---|---|
| core | 144.8 by 309.5 um | 44,821 um2 | no violation | 252 devices and 8 ports match |
| periphery | 68.0 by 305.8 um | 20,791 um2 | no violation | 92 devices and 12 ports match |
| clovref, the macro | 231.0 by 323.0 um | 74,622 um2 | no violation | 344 devices and 5 ports match |

The areas are signoff's core.area_um2, periphery.area_um2 and clovref.area_um2, and the DRC runs the kit's decks (same CI run). Those decks find no space beside a wide line, even where one breaks their rules, so `make rules` measures M1.e, M1.f, Mn.e, Mn.f and TM2.bR on the three cells with the project's own script, layout/wide_space.py, and read no violation in any of them (same CI run); the pending list carries this as a tool row. signoff's LEF check found the abstract 231 by 323.04 um with 5 pins and no metal outside a PIN or OBS. The macro is over the plan's aim of 65,000 um2, because the filter's 20 pF and the buffer's 6.5 pF of MIM take about 17,800 um2 of the periphery even though they are drawn over its devices; it is on the pending list.

The pins, measured from the macro's lower-left corner as in the LEF:

| Pin | Metal | Edge | x (um) | y (um) |
|---|---|---|---|---|
| VDD | Metal4 | top | 78.8 to 80.8 | 322.04 to 323.04 |
| VSS | Metal3 | bottom | 58.8 to 98.8 | 0 to 2.0 |
| EN | Metal4 | right | 230.0 to 231.0 | 14.1 to 14.7 |
| VREF | Metal4 | right | 230.0 to 231.0 | 50.1 to 50.7 |
| RSEL | Metal4 | right | 230.0 to 231.0 | 246.85 to 247.45 |

The VSS pin is part of the outer ring, which is VSS all round, and the VDD pin is a tab from the inner ring across the outer one. The picture shows the core on the left (the bipolar array at the bottom, the error amplifier above it) and the periphery on the right under its column of MIM capacitors.

![The drawn macro](doc/macro_layout.png)

The long sweeps of `make records` are in doc/records/, each with its command, date and netlist. They were run on 2026-12-25 on the earlier netlists: the first drawn core, before it was compacted, with the other blocks as schematics with wire loads and the buffer without its output clamp. They have not been rerun on the drawn periphery. Mismatch over 300 samples at tt and 30 at slow and fast reads 0.62%, 0.62% and 0.80% sigma over mean. The TC of 30 mismatch samples reads at worst 59.98 ppm/C at slow (29 of 30 samples; sample 30 stopped in ngspice) and 43.4 ppm/C at fast. The 1 C sweep reads 6.99, 21.14 and 11.76 ppm/C at worst at tt, slow and fast. At the six corner crossings every row is met, except that one loop_buffer run of the slow process at 3.6 V stopped in ngspice, and supply current, which the specification holds at tt only, reads up to 236.6 uA with the fast process hot at 3.0 V.

The model records (also 2026-12-25) use the model with parameters from the earlier form of the model bench at each corner: in 1 C steps its box TC reads 6.9, 21.0 and 11.5 ppm/C at worst at tt, slow and fast, and the largest 0.1 to 10 Hz noise of 10 seeds in the 2.0 V range is 464, 413 and 530 uV peak to peak.

The datasheet (doc/datasheet.md) gives the electrical characteristics, curves and the use of the model, with the run behind each figure.

Rows not met, records that stopped, and parts not built yet are listed in signoff/pending, which CI prints.

## Use

```
make          # netlists the schematics, draws and extracts the cells, and runs the function bench at tt, both ranges
make check    # what CI runs: netlists, the drawn cells, the macro and its LEF, the core's extraction, the wide-line spacing of the three cells, the tests, then signoff run on all four configurations
make rules    # only the wide-line spacing of the three drawn cells (layout/wide_space.py)
make records  # the long sweeps outside CI, written under doc/records/ (about 2 h on 8 cores)
make model-records  # only the two records that use the model (about 15 min)
make plots    # the datasheet's curves and the pictures of the drawn core and macro (needs matplotlib, about 30 min)
```

The project needs these tools on the path: xschem, ngspice, Magic, Netgen, Icarus Verilog 13 (iverilog and vvp), Python 3 with numpy and pytest (and matplotlib for `make plots`), KLayout's Python module (in $PYTHON_EXE, for the layout scripts' resistor marker layers and pin read-back, the wide-line spacing script, and the layout pictures), and `signoff`, the sign-off command of this machine. Four configurations are judged by it:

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
| layout/ | core.tcl, periphery.tcl and clovref.tcl, the Magic scripts that draw the two cells and the macro, and wide_space.py, which measures the space beside wide lines |
| benches/ | one ngspice deck a bench (tc.sp serves tc, core_tc and the records' tc_fine, by its step parameter), the Tian probe, and measure.py, which turns each bench's data into figures |
| model/ | clovref.sv, its testbenches, and characterise.py with its decks, the model bench that fits the parameters and compares the model with the whole circuit |
| signoff/ | clovref.toml, core.toml, periphery.toml and macro.toml, the locked limits files that they include, and pending |
| tests/ | tests of measure.py, of wide_space.py, of the model and its bench, and of the records' scripts, their cases in cases/, and the planted faults in faults/ |
| doc/ | the datasheet, the design review table, failure notes, the resistor noise check, the plots and their scripts, and records/ with the long sweeps |
