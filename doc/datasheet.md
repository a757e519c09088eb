# clovref datasheet

clovref is a buffered bandgap reference hard macro for IHP SG13G2. It gives VREF of 1.5 V or 2.0 V, chosen by RSEL, from one 3.0 to 3.6 V supply over -20 to 85 C, and drives 2 to 20 pF with no DC load. A PTAT core of npn13G2 arrays with a two-stage error amplifier makes VBG_RAW at the zero-TC point of the kit's bipolar (about 1.044 V at tt), an RC filter of 483 kOhm and 20 pF (16 kHz) removes most of the core's noise, and a two-stage buffer with a switched rhigh ladder scales the filtered VBG by 1.437 or 1.916. There is no trim.

Unless a line says otherwise, every figure here comes from ngspice with both drawn cells, the core (ptat_core and error_amp) and the periphery (startup, noise_filter, buffer, range_ladder and enable), as the netlists that Magic extracts from their layouts, joined by the top-level netlist without its routes. "CI" names the clean-clone run of `.ci/run` given in the README's results section, whose corners are tt (3.3 V, 27 C), slow (ss MOS, worst-case passives and bipolar, 3.0 V, -20 C) and fast (ff MOS, best-case passives and bipolar, 3.6 V, 85 C). "Curves" names the runs of the `make plots` target on commit c50316b (2026-12-26), whose buffer had the clamp replica MR1 4 um long instead of 7 um; they were not rerun on the present circuit, which moves VREF by 0.3 mV at tt and 0.7 mV at fast and lowers the overshoot after an RSEL edge and a supply dip, and "records" the pages in doc/records/, which were run on 2026-12-25 on earlier netlists (the core before it was compacted, the other blocks as schematics and the buffer without its output clamp). Figures marked model come from the real-number model.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | single supply |
| VSS | ground | 0 V | |
| EN | input | CMOS to VDD | high enables; low cuts every bias, holds VBG_RAW and VBG at VSS and pulls VREF to VSS |
| RSEL | input | CMOS to VDD | low selects 1.5 V, high 2.0 V; may change while enabled |
| VREF | output | 1.5 or 2.0 V | 2 to 20 pF, 10 pF nominal, no DC load |

## Operation

After VDD is up and EN rises, the start-up pulls PG low until a quarter-size copy of the core current passes about a quarter of its nominal value, and the error amplifier then takes over. VBG follows VBG_RAW through the filter, so VREF is within 1% of its final value 50.4 us after EN rises at tt, 75.7 us at slow and 30.8 us at fast (CI, startup row).

EN low for 1 us or 1 ms is followed by a restart from the same state as a power-up, and VREF is back within 1% after 50.4, 75.6 and 30.8 us at tt, slow and fast. After a 5 us dip of VDD to 2.0 V, VREF recovers without a new start-up and is back within 1% 0.27, 0.27 and 5.97 us after the supply returns (CI, restart row). During the dip VREF in the 2.0 V range sags, and when VDD comes back it peaks 4.02% over at tt with 2 pF (CI, restart bench and dip_overshoot row). The buffer's output clamp holds the gate of its output NMOS near its working level during the dip, which keeps that peak under 5% at every corner with 2, 10 and 20 pF. With 2 pF the peak comes about 40 ns into the supply's 100 ns rise.

An RSEL edge moves the buffer's feedback tap, so VREF steps between ranges with no start-up. VREF settles to 0.1% within 0.77, 0.96 and 0.60 us at tt, slow and fast with 10 pF (CI, rsel_settling row). A rising step peaks 0.59% over 2.0 V with 20 pF at tt and 0.67% at fast, and under 0.001% with 2 and 10 pF (CI, overshoot bench and rsel_overshoot row). At tt it settles within 0.92 us with 2 pF and 1.01 us with 20 pF (curves, function bench with cload of 2 and 20 pF).

## Electrical characteristics

Min and max are the least and greatest value over the tt, slow and fast corners, and over both ranges and every condition of the row at each corner. Typ is the tt value (for VREF, at 30 C). Mismatch figures are from 30 samples at tt with fixed seeds.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF, 1.5 V range | RSEL low, 3.3 V, -20 to 85 C | 1.4936 | 1.5004 | 1.5094 | V | curves, tc bench at 3.3 V in 10 C steps |
| VREF, 2.0 V range | RSEL high, 3.3 V, -20 to 85 C | 1.9912 | 2.0004 | 2.0123 | V | curves, tc bench at 3.3 V in 10 C steps |
| VREF error after power-up | both ranges, against 1.5 or 2.0 V | | 0.021 | 0.48 | % | CI, function_typ and function_corners |
| VREF spread over mismatch | 2.0 V range, sigma over mean | | 0.63 | | % | CI, mismatch row (30 samples) |
| Temperature coefficient, box | -20 to 85 C, 3.0 and 3.6 V, both ranges | | 6.9 | 21.0 | ppm/C | CI, tc row |
| Temperature coefficient over mismatch | worst of 30 samples, 2.0 V range, 3.3 V | | 43.5 | | ppm/C | CI, tc_mismatch row |
| Supply current | enabled, settled | 138.2 | 180.8 | 239.6 | uA | CI, function bench (the supply_current row judges tt only) |
| Supply rejection at 10 kHz | 50 ohm source, 10 pF, both cells without the macro's routes | 67.4 | 70.2 | | dB | CI, psrr row |
| Supply rejection at 100 kHz | 50 ohm source, 10 pF, both cells without the macro's routes | 64.0 | 64.7 | | dB | CI, psrr bench |
| Supply rejection at 1 MHz | 50 ohm source, 10 pF, both cells without the macro's routes | 39.3 | 40.7 | | dB | CI, psrr bench |
| Noise density at 100 kHz | 2.0 V range, 10 pF | | 80.5 | 110.3 | nV/rtHz | CI, noise_100k row |
| Noise, 100 Hz to 1 MHz | 2.0 V range, 10 pF | | 100.3 | 114.0 | uV rms | CI, noise_integrated row |
| Noise, 0.1 to 10 Hz | 2.0 V range, largest of 10 seeds | | 464 | 530 | uV p-p | model record |
| Start-up to 1% | from EN high | 30.8 | 50.4 | 75.7 | us | CI, startup row |
| Restart to 1% | after EN low or a supply dip | 30.8 | 50.4 | 75.6 | us | CI, restart row |
| RSEL settling to 0.1% | 10 pF | 0.60 | 0.77 | 0.96 | us | CI, rsel_settling row |
| Overshoot after a rising RSEL edge | 2, 10 and 20 pF | | 0.59 | 0.67 | % | CI, rsel_overshoot row |
| Overshoot after a 5 us dip to 2.0 V | both ranges, 2, 10 and 20 pF | | 4.02 | 4.02 | % | CI, dip_overshoot row |
| Error amplifier phase margin | 2 and 20 pF | 76.1 | 81.7 | | deg | CI, ea_stability row |
| Buffer phase margin | 2 and 20 pF | 68.6 | 71.9 | | deg | CI, buffer_stability row |
| Load capacitance | | 2 | 10 | 20 | pF | |

The macro's top-level routes and rings lower the supply rejection at 10 kHz and above, and the supply-rejection rows were not simulated on the whole drawn macro. The noise at fast moves by several percent with small changes of the core's wiring capacitance (README, Results). The specification holds supply current at tt only; the fast corner draws 239.6 uA. VREF over mismatch at slow and fast is in the records (0.62% and 0.80% sigma over mean, earlier netlists).

## Curves

VREF against temperature at each corner, both ranges, 3.3 V and 10 pF.

![VREF against temperature](vref_temperature.png)

VREF of the 30 mismatch samples at tt in the 2.0 V range. The envelope spans 1.9794 to 2.0377 V.

![VREF over mismatch](vref_mismatch.png)

Noise density at VREF in the 2.0 V range with the share of each drawn cell at tt, from the per-device contributions of the noise bench, and the total at each corner. The extracted periphery is one flat netlist, so its filter, buffer and ladder are shown together. In CI the core gives 82% of the noise power at 1 kHz and 35% at 100 kHz at tt, and 60% at 100 kHz at fast.

![Noise by block](noise_blocks.png)

![Noise at three corners](noise.png)

Supply rejection from 100 Hz to 10 MHz at each corner and range, of both cells without the macro's routes, as the psrr bench simulates them. The least rejection is 22.5 to 24.0 dB near 4 MHz.

![Supply rejection](psrr.png)

Power-up and a range change at tt, then the EN pulses and the supply dip of the restart bench.

![Power-up](power_up.png)

![Restart](restart.png)

RSEL steps at 2, 10 and 20 pF at tt.

![RSEL step](rsel_step.png)

The macro is 231.0 by 323.0 um (74,622 um2) with no DRC violation in the kit's decks, an LVS match of its flat extraction against the top-level netlist, and a LEF abstract that signoff's LEF check accepts (CI, signoff/macro.toml). The core is 144.8 by 309.5 um (44,821 um2) and the periphery 68.0 by 305.8 um (20,791 um2), each with no DRC violation and an LVS match (CI, signoff/core.toml and signoff/periphery.toml). The kit's decks find no space beside a wide line even where one breaks their rules, so the project's own script measures M1.e, M1.f, Mn.e, Mn.f and TM2.bR on the core, the periphery and the macro, and finds no violation in any of them (CI, `make rules`). The README gives the pin positions. A p+ substrate tap tied to VSS runs under the macro's outer ring. The LEF blocks every routing layer from Metal1 to TopMetal2 over the whole macro, so no chip-level route may cross it on any layer, and it leaves only the five pins open at the edge.

![The drawn macro](macro_layout.png)

![The drawn core](core_layout.png)

## Model

model/clovref.sv is a real-number SystemVerilog model for Icarus Verilog (`iverilog -g2012`) with the ports of the macro. VDD and VSS are real inputs, EN and RSEL logic inputs, and VREF a real output. The die temperature is the real variable `temperature` inside the instance (27 C until set), and the update interval is the parameter STEP_NS (50 ns by default).

The model reads its parameters from a file named by the plusarg `+clovref_params=FILE` (clovref.params by default). `signoff sim signoff/clovref.toml model --corner tt` writes that file as build/signoff/clovref/spec/model/tt/clovref.params (or under the folder given with `--out`), fitted to runs of the two drawn cells, core and periphery, at that corner. Every figure of the fit is read at a port, because extraction renames the inner nets of the periphery. VBG_RAW, the bias current into IBIAS and PG are taken against temperature and supply from the core loaded by the periphery. The gain and offset of each range come from the periphery driven by sources at those levels, and because the filter has no DC error VBG is taken equal to VBG_RAW there. The filter's time constant is read from VREF after a 10 mV step on VBG_RAW, and the power-up of VBG is VBG_RAW of a core power-up passed through that time constant. An RSEL step and a power-down of the periphery give the buffer's dynamics, and .noise at VREF of the two cells gives the noise of each range.

The file holds:

| Parameter | Meaning |
|---|---|
| vbg_poly | VBG against (T - t_ref), fourth order |
| vbg_per_vdd, vdd_ref | supply sensitivity of VBG |
| vdd_min | supply below which the core drops out |
| gain0_poly, gain1_poly | gain of each range against temperature, first order |
| offset0_poly, offset1_poly | buffer offset referred to VBG, second order |
| start_delay_ns, start_tau_ns | VBG stays at VSS for the delay after EN, then charges with the time constant |
| rsel_delay_ns, rsel_tau_ns | delay and time constant of the buffer after an RSEL edge, of the slower edge |
| off_tau_ns | discharge of VREF after EN falls |
| noise_hz, noise0, noise1 | noise density at VREF in each range against frequency |

With the plusarg `+clovref_noise_seed=N` the model adds noise that follows the table up to the Nyquist frequency of STEP_NS. A step of 1 ms suits the 0.1 to 10 Hz band (doc/records/model_noise.md). At the default step the added noise meets the table within 1% up to 30 kHz and reads up to 28% high towards the Nyquist frequency.

The model_agreement row is taken at points that the fit never used. The bench runs the whole circuit (circuits/clovref.spice) at -15, 35 and 82.5 C, which lie midway between the 10 C points of the fit, at 3.0 and 3.6 V, in both ranges, and its figure is the largest |model - circuit| of VREF over those 12 points. The same bench runs the function bench's deck with VREF alone saved, and reads the start-up to 1% and the RSEL settling to 0.1% of the circuit and of the model as measure.py reads the startup and rsel_settling rows, each the worst of both ranges. The difference at the fit's own temperatures, in the 1.5 V range at the corner's supply, is printed as grid_error_mv and serves only as a consistency check.

Two runs of `signoff sim signoff/clovref.toml model --corner tt` on 2026-12-26, both with the extracted core and the buffer's output clamp, printed these figures, the first with the periphery as its schematic and the second with the periphery as Magic extracts it from its layout:

| Figure | Schematic periphery | Extracted periphery |
|---|---|---|
| VREF difference, worst of 12 points (vref_error_mv) | 0.030 mV | 0.030 mV |
| Worst point | 82.5 C, 3.0 V, 2.0 V range | 82.5 C, 3.0 V, 2.0 V range |
| VREF difference at the fit's points (grid_error_mv) | 0.0088 mV | 0.0088 mV |
| Start-up to 1%, model and circuit | 50.34 and 50.26 us | 50.50 and 50.43 us |
| RSEL settling to 0.1%, model and circuit | 0.738 and 0.708 us | 0.794 and 0.725 us |

In 1 C steps at 3.3 V the model's box TC reads 6.9, 21.0 and 11.5 ppm/C at worst at tt, slow and fast (records), within 0.2 ppm/C of the transistor-level sweep at 3.3 V in 10 C steps (curves). Those records were run on 2026-12-25 with parameters fitted by the earlier form of the bench, which drove the leaf blocks.

The model leaves out:

- supply rejection and any fast supply movement, since VDD enters only through the static sensitivity and vdd_min
- the load, which is taken as 10 pF, and the slew and overshoot of large RSEL steps, which it replaces by one time constant
- mismatch, since its parameters are those of the matched circuit at one corner
- short supply dips: a dip below vdd_min starts the model again from VSS, where the circuit, whose filter holds VBG, recovers within microseconds, with the sag and overshoot described under Operation
- noise when no seed is given, and noise above the Nyquist frequency of STEP_NS
- X or Z on EN or RSEL, which it reads as low
