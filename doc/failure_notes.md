# Failure notes

Design failures met while bringing up the circuit, each with its cause and fix. Figures are from ngspice on the schematic netlists at the corner named.

## Second zero-current state through PCAS

The core sat at PG = 2.44 V with VA at 0.41 V and almost no branch current, although PG alone should have given several microamps.
The NBIAS copy was cascoded from PCAS, while PCAS was biased by a sink on NBIAS. With both off, each kept the other off, a second stable zero state beside the one the start-up handles.
The NBIAS copy is now a plain PMOS from PG, so NBIAS exists as soon as PG conducts and PCAS follows it.

## Fold sinks weaker than the tail

The error amplifier's open-loop transfer was flat, with both fold nodes pulled up to the tail node.
The fold sinks were 7.5 uA against a 10 uA tail, and the uncascoded tail delivers more than 10 uA, so the cascode branches carried no current.
Each sink now carries the full tail current (10 uA), leaving about 5 uA in each cascode branch.

## Core loop unstable

The core oscillated after start-up with a period of about 3 us. The loop gain opened at PG showed a phase margin of -24 degrees at 2.3 MHz, and a larger Miller capacitor barely moved the crossover.
The 2.6 kOhm nulling resistor was smaller than 1/gm of the second stage, so the Miller capacitor's zero sat in the right half plane and flattened the gain.
The nulling resistor is now 65 kOhm of rppd, which moves the zero into the left half plane. With the wider input pair of the last note, the loop crosses at 0.9 to 1.2 MHz with 70 to 82 degrees (loop_ea bench in the clean-clone signoff run).

## Start-up fighting the error amplifier

With a pull-down of W/L = 1/2 um on PG, the start-up overshot the core to VBG_RAW = 1.6 V, the amplifier pulled PG back past the release point, and the start-up kicked again, a relaxation of a few microseconds that did not settle in 60 us.
The pull-down was strong enough to override the error amplifier.
The pull-down is now W/L = 0.5/10 um. The amplifier always overrides it. In the function bench at tt (schematic), VBG_RAW first reaches 1.03 V about 1.1 us after EN rises, rings down within about 2 us and then follows the filter's charging. The core deck used while finding this fault was not kept.

## Floating start-up sense node

The start-up time at the slow corner moved by 0.25 us when a 5 fF wire load was put on the sense node s.
In power-down both devices on s were off, so its level at EN rise came from coupling during the supply ramp.
An NMOS on PDN now holds s low in power-down, so every start begins from the same state.

## Operating point of the whole circuit

Newton did not converge on the core loop from the default start. ngspice's transient fallback then stopped after about 10 us, before the 10 us filter had charged, and the psrr bench read VREF = 0.88 V against 1.5 V. A .dc temp sweep carried each solution to the next temperature and drifted into a false state near VBG = 1.017 V with the loop apparently in regulation.
The core has a zero-current state and a slow filter, and nodesets only helped at some corners.
Every operating-point bench now sets `optran 0 0 0 100n 300u 10u`, so each operating point is a 300 us power-up with a 10 us supply ramp, in which the start-up acts as it does on silicon. The tc bench runs one operating point a temperature. The R4 guard in benches/measure.py still checks VREF against its target.

## Spot noise at the fast corner

The first cut read 155.5 nV/rtHz at 100 kHz at the fast corner against the limit of 150 (noise bench, 2.0 V range).
At 85 C the filter corner rises to about 27 kHz, and the error amplifier pair (W/L = 40/4 um, about 5 uA a side) sat in moderate inversion. A pair of four times the area at the same W/L gave the same noise, so thermal noise of the pair was the cause, not flicker.
The pair is now W/L = 160/4 um (ng = 16), which puts it in weak inversion. The fast corner reads 119.8 nV/rtHz and the core loop keeps 70 degrees.

## Fold sinks in triode after degeneration

The first degenerated error amplifier read 49 degrees of core-loop phase margin at tt and its fold sinks sat in triode (VDS 0.12 V against a saturation voltage of 0.29 V).
NCAS came from one long diode, so f1 and f2 stayed near 0.57 V while the new source resistors took 0.45 V of that. A 1/60 um diode tried next pushed NCAS to 2.8 V at 85 C and the cascodes went into triode instead.
NCAS now comes from two stacked diodes. The upper one matches the cascodes' current density and the lower one sets f1 and f2 at about 0.8 V at every corner. At fast and 85 C the sinks keep 0.27 V against 0.22 V needed and the pair keeps 0.35 V (operating points of the schematic netlist).

## Supply rejection lost with the larger pair

After the pair grew to 320/4 um a side, the psrr bench read 44.0 dB at 10 kHz at tt in the 2.0 V range, under the specification's 45 dB, and VBG_RAW read 48 dB. A smaller Miller capacitor raised the loop gain at 10 kHz by 8 dB and left the rejection unchanged, so the loop was not the limit.
An AC sweep of every core node showed VA and VB still at -100 dB, while the tail node t carried a quarter of the ripple. The pair's NWell was on VDD, and its junction capacitance coupled VDD onto t. From t the gate capacitance of the pair, now twice as large, put a ripple current into VA and VB, which the loop balances by moving all three branch currents, so it reaches VBG_RAW.
The pair now has an NWell of its own on t. The psrr bench reads 71.6 to 75.5 dB at 10 kHz over the three corners and both ranges (`signoff sim signoff/clovref.toml psrr --corner tt,slow,fast`, schematic netlist).

## Extracted core stuck at its first operating point

The first bench on the extracted core stopped in its power-up operating point with "The temperature limiting function received NaN" and "timestep too small" (noise bench at tt).
Magic's netlist carries no instance parameters beyond nx, so every npn13G2 had the kit's default selft = 1, and the self-heating node of a device at zero current stalls ngspice. One diode-connected npn13G2 beside a shorted one stopped the same way in a deck of a few lines.
`make extract` adds selft = 0 to every npn13G2 of Magic's netlist, as the schematic has it, and the benches simulate that file. At the core's microamp currents the heating is far below 0.1 K.

## Dummy bipolars and the mismatch samples

In 10 of 30 mismatch samples of the tc bench on the extracted core, the operating point at one temperature failed with a singular matrix at internal nodes of the dummy npn13G2, and the sample read 4,900 to 63,000 ppm/C from the point that was never written.
The 72 dummies of the bipolar rings have all four terminals on VSS. They carry nothing, but their internal nodes are only weakly tied at zero bias.
`make extract` leaves the dummies out of the simulated netlist, after checking that exactly 72 are there. A device with every terminal on one net has no electrical effect, and LVS drops such dummies as well.

## Buffer phase margin at fast process and cold

The corner crossings of the records (fast process at -20 C and 3.6 V, extracted core) read 57.2 deg of buffer phase margin at 20 pF in the 2.0 V range, under the stretch row's 60 deg, with the loop crossing at 1.50 MHz.
The buffer's Miller capacitor, which sets that crossing, grew from 60 by 60 um to 66 by 66 um (5.4 to 6.5 pF). The loop_buffer bench then read 63.3 deg at that crossing and 67.8 to 74.3 deg at 20 pF over tt, slow and fast, and the function bench's RSEL settling at slow moved from 0.96 to 0.97 us.

## Power-up transients that went to NaN (open)

Two runs of the records stopped in the power-up transient that gives each bench its operating point: sample 30 of the TC-over-mismatch record at slow, at 85 C, and the loop_buffer run of the slow process at -20 C and 3.6 V with 20 pF in the 2.0 V range. Every node, even EN behind its 1 kOhm source, read NaN, and ngspice reported "timestep too small" with trouble at the first Q3 npn13G2 of the extracted core. The other 29 samples and the other three loop_buffer runs of that crossing converged.
For the mismatch sample, steps of 1 us, itl4 of 40 or 100, and rshunt of 1e15 Ohm stopped the same way; 250 ns steps converged and gave 22.1 ppm/C. The loop_buffer run had 100 ns steps already, so the step alone is not the cause. The cause is not found and nothing is changed; both runs are on the pending list, and CI's runs, with the same fixed seeds and netlists, all converge.
We reran the loop_buffer case (`signoff sim signoff/clovref.toml loop_buffer --corner slow --at vdd=3.6 --at cload=20p --at rsel=1`) on 2026-12-26, once with the leaf schematics as the record ran them (with wire loads) and once with the periphery without wire loads, both before the buffer's output clamp and with the extracted core of that day. Both converged and read 73.5 and 75.4 deg, and the same run with the present buffer read 75.3 deg. A copy of the deck that replaced the power-up of optran by a plain 300 us transient with the same 10 us ramp, saving PG, the start-up's kick node, VBG_RAW and the Q3 node of the extracted core, also ran to its end with no NaN, with PG settling at 2.33 V, kick at 0 V, VBG_RAW at 1.048 V and Q3 at 0.721 V. The failure did not come back, so there was no last good step to read, and its cause stays unknown. The TC-over-mismatch sample was not rerun.

## Model took a new range at once

In the model's own test, VREF left 1.5 V on the same update as the RSEL edge, although the range delay was 300 ns.
The time of the edge was taken in a separate always block, and at the edge's time step the update block ran first, saw the new RSEL and compared it with the time of the previous edge.
The update block now notes RSEL itself and starts the delay from the update at which it first sees the new level.

## Model noise 1.6 times too high

A flat noise table came out 1.57 to 1.62 times too high in amplitude at a 1 ms update step, and a 1/f table 20% high near the Nyquist frequency.
The bank of first-order processes was fitted as continuous Lorentzians, but the model's output is sampled, so each pole folds what it has above the Nyquist frequency back into the band, and no pole below that frequency can hold a density that is still flat there.
The fit now matches the sampled density of each pole, and a last white term is fitted at the Nyquist frequency. The states start from their stationary spread, and the seed is mixed before use, because consecutive seeds gave nearly equal first draws in Icarus.

## Block temperatures read short in the model bench

The buffer deck of the model bench saw 11 temperatures where the core run had written 12, and wrdata refused the unequal vectors.
ngspice's compose read the list "-20 -10 0" as one expression where two numbers followed each other with a minus sign.
Each value is now written in parentheses.

## Buffer wound up on a rising RSEL edge and after a supply dip

With 20 pF on VREF, a rising RSEL edge took VREF 8.7% over 2.0 V at tt (overshoot bench), and the design review read 11.2 to 21.0% over after the restart bench's supply dip.
During the step the input pair switched fully and X, the gate of the output NMOS MN3, fell far below its working level, so MN3 was off while the output source charged the load, and X needed a fraction of a microsecond to come back once VREF reached its level. In the dip, VREF cannot be held at 2.0 V from a 2.0 V supply, so the loop drove X down in the same way.
A source follower MC from VDD now holds X about 0.25 V under its working level, with its gate on a replica (MP4, MR2, MR1) of MN3's bias. With MR1 at 12 um the RSEL edge still read 2.05% at fast with 20 pF and the dip 5.3% at tt, so MR1 was narrowed to 6 um, which raises the clamp level. With the periphery as schematics the overshoot bench then read at most 1.27% (fast, 20 pF) and the restart bench at most 3.92% after the dip (tt, 2.0 V range), with VREF moved by under 0.1 mV at 85 C against a clamp held off. Drawn and extracted, the periphery reads 1.31% and 4.29% in CI. PBIAS was seen to follow the supply edge within 50 mV, so no capacitor from PBIAS to VDD was added.

## The tc bench's power-up stopped on one trial of the compacted core

One trial layout of the compacted core, clean in DRC and LVS, failed core_tc at tt and 3.0 V: the power-up of optran at 70 C stopped with "timestep too small" at Q3.
A plain transient of the same power-up settled normally (VBG_RAW 1.0435 V), and the same point passed with 250 ns steps, so the circuit was not at fault. The 500 ns steps of the tc bench's optran are sensitive to small changes of the extracted capacitances, as in the two record runs above.
Nothing was changed in the bench. The final layout passes all six core_tc runs, and the tc, core_tc and tc_mismatch runs of CI are where a recurrence would show.

## Error amplifier phase margin scattered with the power-up step

With 100 ns steps in the power-up that gives loop_ea its operating point, the margin read 77.97 to 81.17 deg at tt and 79.07 to 84.51 deg at slow over the two loads and ranges, although the error amplifier's loop does not see either. The operating point is the end of that power-up, which signoff notes converged only by the transient fallback, so a slowly settling node carried the step's history into the AC analysis.
With 500 ns steps the same runs agree within 0.1 deg at each corner (81.75 to 81.80 deg at tt, 76.26 to 76.28 at fast), and the buffer loop's margins did not move by more than 0.01 deg. The noise bench showed a similar dependence on the power-up's accuracy (114.0 against 110.1 nV/rtHz at fast with trtol=50 in a trial), so its power-up is left as it was.

## The restart bench missed the dip overshoot with a light load

With 2 pF on VREF the restart bench read 3.50% over after its supply dip at tt, while an overshoot bench with the same dip read 5.79%.
measure.py read the peak from the end of the supply's 100 ns rise, and with a light load VREF peaks about 40 ns into the rise, while VDD is still coming back (1495.04 us in a 1495.0 to 1495.1 us rise). With 10 and 20 pF the peak comes after the rise, which is why the two benches agreed there.
The overshoot is now read from the start of the rise, with a test whose peak lies inside the rise. The bench then read 5.79% at tt, 5.52% at slow and 3.62% at fast with 2 pF in the 2.0 V range, against 4.29% at worst with 10 pF, unchanged.
The clamp's replica MR1 was lengthened from 4 to 7 um, which raises the clamp level on X. On the schematic periphery the tt case read 5.17%, 3.98%, 3.40% and 2.89% with MR1 4, 6, 7 and 8 um long, while VREF at fast and 85 C moved by 0.4, 0.8 and 1.4 mV for 6, 7 and 8 um as the clamp began to conduct in regulation. At 7 um, drawn and extracted, the dip reads 3.99% at tt, 4.02% at slow and 1.59% at fast with 2 pF (signoff sim on 2026-12-26).
