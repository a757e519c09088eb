# clovref datasheet

clovref is a buffered bandgap reference hard macro for IHP SG13G2. It gives VREF of 1.5 V or 2.0 V, chosen by RSEL, from one 3.0 to 3.6 V supply over -20 to 85 C, and drives 2 to 20 pF with no DC load. A PTAT core of npn13G2 arrays with a two-stage error amplifier makes VBG_RAW at the zero-TC point of the kit's bipolar (about 1.044 V at tt), an RC filter of 483 kOhm and 20 pF (16 kHz) removes most of the core's noise, and a two-stage buffer with a switched rhigh ladder scales the filtered VBG by 1.437 or 1.916. There is no trim.

Unless a line says otherwise, every figure here comes from ngspice with the core (ptat_core and error_amp) as the netlist that Magic extracts from the drawn layout and the other blocks as xschem netlists of their schematics. "CI" names the clean-clone run of `.ci/run` given in the README's results section, whose corners are tt (3.3 V, 27 C), slow (ss MOS, worst-case passives and bipolar, 3.0 V, -20 C) and fast (ff MOS, best-case passives and bipolar, 3.6 V, 85 C). "Curves" names the runs of the `make plots` target on the same netlists (2026-12-25, at the commit before the CI run's, with the same circuit; its two tc runs were started by hand with the target's command lines), and "records" the pages in doc/records/. Figures marked model come from the real-number model.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | single supply |
| VSS | ground | 0 V | |
| EN | input | CMOS to VDD | high enables; low cuts every bias, holds VBG_RAW and VBG at VSS and pulls VREF to VSS |
| RSEL | input | CMOS to VDD | low selects 1.5 V, high 2.0 V; may change while enabled |
| VREF | output | 1.5 or 2.0 V | 2 to 20 pF, 10 pF nominal, no DC load |

## Operation

After VDD is up and EN rises, the start-up pulls PG low until a quarter-size copy of the core current passes about a quarter of its nominal value, and the error amplifier then takes over. At tt, VBG_RAW passes 0.94 V 2.0 us after EN rises and is within 1% of its final value after 23.3 us, because the filter's charging current loads the core's output while VBG catches up (curves, function bench at tt). VBG follows through the filter, so VREF is within 1% of its final value 50.4 us after EN rises at tt, 75.8 us at slow and 30.8 us at fast (CI, startup row).

EN low for 1 us or 1 ms is followed by a restart from the same state as a power-up, and VREF is back within 1% after 50.3, 75.5 and 30.7 us at tt, slow and fast. After a 5 us dip of VDD to 2.0 V, VREF recovers without a new start-up and is back within 1% 0.43, 0.70 and 6.2 us after the supply returns (CI, restart row). During the dip VREF in the 2.0 V range sags to 1.894 V, and when VDD comes back it overshoots to 2.375 V for a moment before it settles (curves, restart bench at tt). A supply that can dip should therefore be filtered ahead of VDD.

An RSEL edge moves the buffer's feedback tap, so VREF steps between ranges with no start-up. VREF settles to 0.1% within 0.78, 0.97 and 0.65 us at tt, slow and fast with 10 pF (CI, rsel_settling row). At tt it settles within 0.87 us with 2 pF and 1.15 us with 20 pF, and a rising step overshoots to 2.031 V with 10 pF and 2.180 V with 20 pF (curves, function bench with cload of 2, 10 and 20 pF).

## Electrical characteristics

Min and max are the least and greatest value over the tt, slow and fast corners, and over both ranges and every condition of the row at each corner. Typ is the tt value (for VREF, at 30 C). Mismatch figures are from 30 samples at tt with fixed seeds.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF, 1.5 V range | RSEL low, 3.3 V, -20 to 85 C | 1.4936 | 1.5004 | 1.5094 | V | curves, tc bench at 3.3 V in 10 C steps |
| VREF, 2.0 V range | RSEL high, 3.3 V, -20 to 85 C | 1.9913 | 2.0004 | 2.0124 | V | curves, tc bench at 3.3 V in 10 C steps |
| VREF error after power-up | both ranges, against 1.5 or 2.0 V | | 0.025 | 0.43 | % | CI, function_typ and function_corners |
| VREF spread over mismatch | 2.0 V range, sigma over mean | | 0.69 | | % | CI, mismatch row (30 samples) |
| Temperature coefficient, box | -20 to 85 C, 3.0 and 3.6 V, both ranges | | 7.0 | 21.1 | ppm/C | CI, tc row |
| Temperature coefficient over mismatch | worst of 30 samples, 2.0 V range, 3.3 V | | 41.9 | | ppm/C | CI, tc_mismatch row |
| Supply current | enabled, settled | | 179.5 | | uA | CI, supply_current row (tt only) |
| Supply rejection at 10 kHz | 50 ohm source, 10 pF | 69.3 | 69.6 | | dB | CI, psrr row |
| Supply rejection at 100 kHz | 50 ohm source, 10 pF | 61.3 | 65.3 | | dB | curves, psrr bench |
| Supply rejection at 1 MHz | 50 ohm source, 10 pF | 37.7 | 39.1 | | dB | curves, psrr bench |
| Noise density at 100 kHz | 2.0 V range, 10 pF | | 80.4 | 110.5 | nV/rtHz | CI, noise_100k row |
| Noise, 100 Hz to 1 MHz | 2.0 V range, 10 pF | | 99.6 | 113.7 | uV rms | CI, noise_integrated row |
| Noise, 0.1 to 10 Hz | 2.0 V range, largest of 10 seeds | | 464 | 530 | uV p-p | model record |
| Start-up to 1% | from EN high | 30.8 | 50.4 | 75.8 | us | CI, startup row |
| Restart to 1% | after EN low or a supply dip | 30.7 | 50.3 | 75.5 | us | CI, restart row |
| RSEL settling to 0.1% | 10 pF | 0.65 | 0.78 | 0.97 | us | CI, rsel_settling row |
| Error amplifier phase margin | 2 and 20 pF | 75.9 | 79.2 | | deg | CI, ea_stability row |
| Buffer phase margin | 2 and 20 pF | 67.8 | 71.6 | | deg | CI, buffer_stability row |
| Load capacitance | | 2 | 10 | 20 | pF | |

The specification holds supply current at tt only. The corner crossings of the records read up to 236.6 uA with the fast process hot at 3.0 V. VREF over mismatch at slow and fast is in the records too (0.62% and 0.80% sigma over mean).

## Curves

VREF against temperature at each corner, both ranges, 3.3 V and 10 pF.

![VREF against temperature](vref_temperature.png)

VREF of the 30 mismatch samples at tt in the 2.0 V range. The envelope spans 1.9712 to 2.0289 V.

![VREF over mismatch](vref_mismatch.png)

Noise density at VREF in the 2.0 V range with each block's share at tt, from the per-device contributions of the noise bench, and the total at each corner. The core dominates below 30 kHz, and above the filter's corner the ladder, buffer and core share the floor.

![Noise by block](noise_blocks.png)

![Noise at three corners](noise.png)

Supply rejection from 100 Hz to 10 MHz at each corner and range. The least rejection is 21 to 23 dB near 4 MHz.

![Supply rejection](psrr.png)

Power-up and a range change at tt, then the EN pulses and the supply dip of the restart bench.

![Power-up](power_up.png)

![Restart](restart.png)

RSEL steps at 2, 10 and 20 pF at tt.

![RSEL step](rsel_step.png)

The drawn core is 174.5 by 331.6 um (57,871 um2) with zero DRC errors in the kit's decks and an LVS match (CI, signoff/core.toml).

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
