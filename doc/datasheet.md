# clovref datasheet

clovref is a buffered bandgap reference for IHP SG13G2 with two output ranges, 1.5 V and 2.0 V, chosen by RSEL. It runs from one 3.0 to 3.6 V supply over -20 to 85 C and drives 2 to 20 pF with no DC load. The guaranteed figures are the rows of the specification, and their measured values are in the results table of the README. Every curve and figure here comes from ngspice on the schematic netlists of the first whole circuit (`make plots`, 2026-12-25), made before the core was drawn and before its error amplifier's loads were degenerated; they have not been remade on the extracted core, whose figures are in the README's results table.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | single supply |
| VSS | ground | 0 V | |
| EN | input | CMOS to VDD | high enables; low cuts every bias, holds VBG_RAW and VBG at VSS and pulls VREF to VSS |
| RSEL | input | CMOS to VDD | low selects 1.5 V, high 2.0 V; may change while enabled |
| VREF | output | 1.5 or 2.0 V | 2 to 20 pF, 10 pF nominal |

## Operation

After EN rises, the start-up pulls PG low until a quarter-size copy of the core current passes about 25% of nominal (set by its sizes, 2.5 uA of sense against a 0.6 uA sink), and the error amplifier then takes over. VBG_RAW passes 0.94 V about 1 us after EN rises, but is within 1% of its final value only after about 21 us at tt, because the filter's charging current loads the core's output while VBG catches up (function bench at tt, schematic, `signoff sim signoff/clovref.toml function --corner tt`, read from VBG_RAW in its data). VBG follows through the filter (483 kOhm and 20 pF, a corner of 16 kHz computed from the typical values), so VREF is within 1% about 50 us after EN rises at tt and 74 us at the slow corner. A power-down (EN low for 1 us or 1 ms) or a 5 us dip of VDD to 2.0 V restarts from the same state as power-up (restart bench, every corner).

An RSEL edge moves the buffer's feedback tap. VREF settles to 0.1% within 1 us at every corner (function bench).

## Supply current

The function bench reads 165 uA at tt in either range, averaged over a settled window. No project bench splits it by block.

## Curves

![VREF against temperature at tt](vref_temperature.png)

![Noise at VREF at three corners](noise.png)

![Power-up, range change and restart](power_up.png)

## Not yet covered

The curves and the operation figures above are not remade on the current circuit with the extracted core, and the real-number model is not written. Both are on the pending list in signoff/pending.
