Design review
=============

The plan was reviewed once before any circuit existed (R1 to R12), and the
first whole circuit was reviewed again on its schematics (R13 to R18), and
the drawn core with the model a third time (R19 to R24), and the drawn macro
with the plan of the trim a fourth time (R25 to R32), and the datasheet
against the drawn macro once more (R33), and the drawn cells against the
kit's wide-line spacing (R34). The reviewers had no
part in the design. The first round worked each case by hand
from the kit's model cards, the second ran single benches and a few extra
sweeps. The table below keeps every finding, what the circuit now does about
it, and the bench or row that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Supply rejection of 20 to 30 dB at 10 kHz when the error amplifier's
       second stage holds PG to VSS, so VDD ripple lands on the mirrors' VGS.
     - serious
     - Folded first stage on the large PMOS pair and a PMOS common-source
       second stage from VDD, so PG follows VDD above the dominant pole. The
       core mirror is cascoded.
     - psrr row at every corner in both ranges; the psrr bench also prints
       psrr_vbg_raw_10k_db at VBG_RAW.
   * - R2
     - Start-up judged from VBG_RAW, which the filter capacitor holds up after
       a short EN-low pulse, so the core could stay off.
     - serious
     - The start-up senses a quarter-size PMOS copy of the core current from
       PG and releases at about 25% of nominal. PDN holds VBG_RAW and VBG at
       VSS and holds the sense node low, so every restart begins from the
       power-up state.
     - function bench restart after a 20 us EN-low pulse (startup row); the
       project's restart row with 1 us and 1 ms pulses and a 5 us dip of VDD
       to 2.0 V, every corner.
   * - R3
     - A zero-state transient with EN tied high starts the mirrors whether or
       not a start-up exists.
     - serious
     - EN is held low through the 10 us ramp and rises at its end through
       1 kOhm with a 10 ns edge. A planted fault disconnects the start-up
       pull-down.
     - startup row at every corner; the fault
       tests/faults/startup_pulldown_open.patch must fail spec:startup.
   * - R4
     - An operating point of a circuit that stayed off gives plausible noise,
       rejection and TC figures.
     - serious
     - Every operating-point bench prints VBG_RAW, VBG and VREF, and
       measure.py prints the figure only when VREF is within 5% of target.
       Every operating point comes from a 300 us power-up transient
       (ngspice optran), because Newton alone does not converge on the core
       loop and ngspice's own fallback stopped with VREF at 0.88 V.
     - tests/test_measure.py guard cases for every subcommand; a
       deck that stays off prints no figure and fails its row.
   * - R5
     - Buffer phase margin without the pole of the ladder's resistance at INN.
     - serious
     - Ladder of about 100 kOhm. The loop is broken at INN by Tian's method,
       so the INN pole is inside the measured loop. The MIM lead capacitor
       was not needed.
     - buffer_stability and buffer_pm_20p rows, both ranges, 2 and 20 pF.
   * - R6
     - Mismatch budget with k instead of k + VT/dVBE and a per-pair Avt.
     - serious as written
     - Units of four npn13G2 instances (Q1 4, Q2 32, Q3 4). The error
       amplifier pair grew to 640 um2 a side for noise, which also lowers its
       offset.
     - mismatch row, 30 fixed-seed samples in both ranges.
   * - R7
     - Ladder flicker noise left out of the noise budget.
     - minor
     - Ladder segments are 2 um wide.
     - noise_100k and noise_integrated rows.
   * - R8
     - Noise budgeted at tt only, while the fast corner raises the filter
       corner to 24 kHz or more.
     - minor
     - The fast corner was the worst case on the first cut (155 nV/rtHz). The
       pair was widened to W/L 40 (see the failure notes).
     - noise_100k at every corner.
   * - R9
     - TC tilt and error amplifier offset drift under-budgeted.
     - minor
     - k = 6.4 from 5 and 32 equal rppd units. The box TC reads 6.6 ppm/C at
       tt and 17.1 ppm/C at slow (tc bench).
     - tc row at 3.0 and 3.6 V, both ranges, every corner.
   * - R10
     - An RSEL edge before the filter has settled reads the filter tail as a
       settling failure.
     - minor
     - RSEL edges at 200 and 230 us, more than 8 filter time constants after
       start-up at the slow corner.
     - rsel_settling row.
   * - R11
     - settle_us printed once per edge could void a run.
     - not a fault
     - signoff judges each printed value, so one value an edge is kept.
     - rsel_settling row.
   * - R12
     - Ladder gains and the switch differ from the wording of the
       specification (1.25 and 1.67, one switch).
     - noted
     - VBG sits at the npn13G2 zero-TC point (1.042 V at tt). Taps at 16/23
       and 12/23 of 23 equal rhigh segments give gains of 1.4375 and 1.9167,
       so VREF stays 1.5 V and 2.0 V. The switch is one pair of sg13_hv NMOS
       driven in antiphase.
     - function_typ and tc rows.
   * - R13
     - Mismatch tilts the untrimmed TC past 60 ppm/C. With 4-instance units
       the tc bench over mismatch samples read 6.9 to 63.8 ppm/C at tt (one of
       8 over) and 10.7 to 73.3 at slow (two of 6 over). The kit's 10% area
       error per npn13G2 instance is proportional to temperature once it is
       in dVBE, and the core multiplies it by k + VT/dVBE.
     - serious
     - A unit is now 16 npn13G2 instances (Q1 16, Q2 128, Q3 16, each its own
       instance), which halves that tilt. k moved to 7.1 (35.5 kR units over
       5 R units) for the lower current density.
       On the extracted core, 30 samples read at worst 41.9 ppm/C at tt
       (CI), and 59.98 ppm/C at slow (29 of 30) and 43.4 at fast (records).
     - project row tc_mismatch (tc bench, 30 samples at tt, 2.0 V range,
       every sample at most 60 ppm/C); `make records` keeps 30 samples at
       slow and fast.
   * - R14
     - The error amplifier's loads, not its pair, made the low-frequency
       noise: the fold sinks and PMOS loads gave 74% of VREF's noise power at
       100 Hz at tt, the pair 8%, and the integrated noise read 136 to 151 uV.
     - serious
     - Fold sinks and PMOS loads are degenerated in rppd (gm R of 3 to 5),
       the sinks get a reference of their own, the pair doubled to 320/4 um a
       side, and the mirror unit became 15/8 um for a lower gm/ID. The noise
       bench prints each block's share at 1 kHz and 100 kHz.
       On the extracted core the integrated noise reads 99.6, 91.4 and
       113.7 uV and the spot noise at 100 kHz 80.4, 68.4 and 110.5
       nV/rtHz at tt, slow and fast (CI); the core still gives 82% of the
       noise power at 1 kHz at tt (by block; the split inside the core
       was not rerun).
     - noise_100k and noise_integrated (stretch) at every corner.
   * - R15
     - The core set the supply rejection at 10 kHz with 5 dB of margin (50.0
       to 52.9 dB at VREF).
     - moderate
     - The pair's NWell was on VDD, and its junction carried ripple onto the
       tail node and through the gate capacitance into VA and VB, where the
       loop cannot remove it. The doubled pair made this 44 dB (see the
       failure notes). The pair now sits in a well of its own tied to its
       common source, and the clean-clone CI run on the extracted core reads
       69.3 to 73.1 dB at 10 kHz, so no lower filter corner was needed.
     - psrr row at every corner in both ranges, with psrr_vbg_raw_10k_db,
       and psrr_100k_db and psrr_1m_db for the datasheet.
   * - R16
     - measure.py left a start, restart or RSEL event out of its figure, with
       a note, when VREF was off target or still outside its band at the end
       of the window, so the other event of the same name carried the row.
     - serious as a check
     - Such an event now prints the length of its window, a lower bound of
       its settling time that is longer than the row's limit. The restart
       bench's windows were lengthened to 170 us for that.
     - tests/test_measure.py cases of an event that drifts out of its band
       and of a restart that settles too slowly.
   * - R17
     - The planned scripts of the project's own for LU.b and the wide-line
       spacing would copy a check that signoff makes, since its DRC runs the
       kit's decks, which hold exactly those rules.
     - plan fault
     - For the wide-line spacing that reason does not hold, and the script
       is written (R34). No LU.b script is written; the pending row
       own-rule-scripts keeps that request visible.
     - drc of signoff/core.toml for LU.b; make rules for the wide-line
       spacing.
   * - R18
     - Mismatch was drawn at tt only, and six samples at slow gave a VREF
       sigma of about 1.5%.
     - moderate
     - 16-instance units. `make records` runs 300 samples at tt and 30 at
       slow and fast; on the extracted core they read a sigma/mean of 0.62%
       at tt, 0.62% at slow and 0.80% at fast, worst range.
     - the mismatch record under doc/records/, and the mismatch row in CI.
   * - R19
     - The buffer wound up while it slewed: VREF peaked 9.0% over 2.0 V at tt
       after a rising RSEL edge into 20 pF, and 11.2 to 21.0% after the
       restart bench's supply dip.
     - serious
     - A source follower from VDD holds X, the gate of the output NMOS, about
       0.25 V under its working level, with its gate on a replica of the
       output NMOS's bias (1.25 uA). In CI, with both cells extracted, the
       overshoot bench reads at most 1.31% (fast, 20 pF) and the restart
       bench at most 4.29% after the dip (tt, 2.0 V range), against aims of
       2% and 5%. PBIAS follows the supply edge
       within 50 mV, so it has no capacitor to VDD.
     - project rows rsel_overshoot (overshoot bench at 2, 10 and 20 pF) and
       dip_overshoot (restart bench, both ranges), every corner; the
       rsel_settling and both phase-margin rows.
   * - R20
     - The model's agreement row compared the model with the netlists it was
       fitted to, at the fit's own temperatures.
     - serious as a claim
     - The model bench now takes the figure at -15, 35 and 82.5 C, midway
       between the fit's 10 C points, at 3.0 and 3.6 V, in both ranges, on
       the whole circuit, and prints the model's start-up and RSEL settling
       beside the circuit's from the function bench's schedule. Its block
       decks use only the two drawn cells. The difference at the fit's own
       points is printed as grid_error_mv, a consistency check.
     - model_agreement row at tt; the range fault, which inverts RSEL ahead
       of the periphery at the top level.
   * - R21
     - The error amplifier's degeneration and load resistors were placed
       side by side, not interleaved.
     - moderate
     - RN1A/B and RN2A/B, and RP1A/B and RP2A/B, are each ABBA with a dummy
       at each end, as the row of R and kR is.
     - lvs of signoff/core.toml; the mismatch row and record.
   * - R22
     - The drawn core was 1.9 times its planned area, with 26% of its box
       empty.
     - moderate for a hard macro
     - The amplifier's net columns run over the mirror's end dummies, and the
       resistor bank and Miller capacitor moved into the strip beside Q3. The
       core is 144.8 by 309.5 um (44,821 um2, 12% of the box empty). The
       macro is 74,622 um2, over the plan's aim of 65,000 um2, because the
       periphery's 20 pF filter and 6.5 pF Miller capacitors take about
       17,800 um2 of MIM even when drawn over its devices. The aim stays on
       the pending list.
     - core.area_um2, periphery.area_um2 and clovref.area_um2; pending row
       macro-area-aim.
   * - R23
     - Two records runs stopped with NaN in the power-up transient.
     - open
     - The loop_buffer case was rerun with the record's netlists, with the
       periphery before its output clamp (each once more as a plain
       transient saving PG, the start-up's kick node, VBG_RAW and Q3), and
       with the present buffer. It converged every time, so the cause is not
       found (see the failure notes). Both record cases stay on the pending
       list.
     - the records; pending rows records-tc-mismatch-slow-sample-30 and
       records-crossing-slow-cold-3v6-loop-buffer.
   * - R24
     - The untrimmed TC over mismatch passes 60 ppm/C on some parts at slow
       (one of 16 samples of another seed at 61.2 ppm/C on the netlists of
       the first drawn core).
     - moderate, a yield loss at the slow corner
     - The trim at one temperature, which moves VBG's value and slope
       together. Not built yet. The same 16 samples on both extracted cells
       read 7.2 to 46.7 ppm/C.
     - trim_tc row and the trim records, once the trim is built.
   * - R25
     - A trim of the core's PTAT term alone cannot give both the trimmed
       accuracy and the trimmed TC, because the ladder and buffer add a gain
       error of about 0.3% sigma in each range that does not scale with
       temperature.
     - serious
     - Two trims, each measured at 27 C: a TC trim at VBG made in a unity
       mode, and a gain trim in each range. Not built yet.
     - trim_accuracy and trim_tc rows over 30 samples, once built.
   * - R26
     - A trim switch in series with R or kR puts its on-resistance, which
       moves by about 100 Ohm over temperature, in the core current.
     - serious
     - No trim switch in a DC path: the TC trim takes VBG_RAW from a tap of
       the kR string through a switch tree into the filter, and the gain
       trim does the same at INN. Not built yet.
     - trim_tc row and the code sweep's step and reversal figures, once
       built.
   * - R27
     - A trim search of one power-up a state would add 30 to 35 minutes to
       CI.
     - serious against the CI budget
     - Each code computed from one reading at mid-code and the step measured
       on the sample, one power-up transient a temperature, and the trim
       fault aimed at a short code-sweep bench. Not built yet.
     - CI time, once the trim bench exists.
   * - R28
     - The LEF left the upper metals open over the macro, so a chip router
       could run a 3.3 V net over the bipolar array or the filter's plates
       on VBG.
     - moderate
     - layout/clovref.tcl paints the blockage layers of Metal1 to TopMetal2
       over the whole macro after the GDS is written, and writes the LEF with
       -hide. The abstract has one blockage a layer over the whole macro on
       Metal1, Metal2, Metal5 and TopMetal2, and on Metal3, Metal4 and
       TopMetal1 everything but the pins and their clearance.
     - signoff's LEF check (every shape under a PIN or OBS) in
       signoff/macro.toml.
   * - R29
     - The supply row leaves 19 uA for a curvature correction.
     - moderate
     - The curvature correction is budgeted at 10 uA or less from nodes the
       core already has. Not built yet.
     - supply_current row.
   * - R30
     - The macro had no substrate ring at its edge.
     - moderate for a reference beside switching logic
     - A p+ ring tied to VSS runs under the outer (VSS) ring. It carries
       Metal1 all round and joins the ring's Metal3 along the top and bottom.
       The sides stay on Metal1, because the pins leave on Metal4 across
       them and a first draw with the whole stack there shorted EN, RSEL and
       VREF to VSS in LVS.
     - DRC and LVS of signoff/macro.toml.
   * - R31
     - The records were made on earlier netlists.
     - moderate as a claim
     - Every record is rerun once the circuit stops changing, after the
       trim and the curvature correction. Not rerun yet.
     - the records, with their netlists named.
   * - R32
     - A supply dip with a light load overshoots past the 5% aim.
     - moderate
     - The restart bench had hidden the case. Its dip overshoot was read
       from the end of the supply's 100 ns rise, and with 2 pF VREF peaks
       about 40 ns into the rise. Read from the start of the rise, the
       bench gives 5.79% at tt and 5.52% at slow with 2 pF in the 2.0 V
       range, as the review found. The clamp's replica MR1 is now 7 um long
       instead of 4 um, which raises the level at which the clamp holds X, so
       MN3 takes over sooner when VDD returns. With both cells extracted the
       dip then reads 3.99% at tt, 4.02% at slow and 1.59% at fast with
       2 pF, the RSEL edge 0.67% at worst, and VREF moves by 0.7 mV at fast,
       85 C, where the clamp starts to conduct in regulation.
     - dip_overshoot row at 2, 10 and 20 pF in both ranges, every corner.
   * - R33
     - The datasheet's supply-rejection rows read as the macro's, but come
       from both cells without its routes and rings.
     - minor
     - The datasheet names that netlist; its 100 kHz and 1 MHz rows cover
       both ranges.
     - psrr row; the whole macro not simulated.
   * - R34
     - The kit's wide-line spacing was broken in the drawn cells, and the
       kit's deck, as signoff's DRC runs it, finds no such space: the
       collector-base strap of every npn13G2 lay 0.20 um from its 0.7 um emitter Metal1
       (M1.e), and the filter capacitors' 59.2 um bottom plates 0.25 um apart
       (M5.f).
     - serious
     - The strap keeps 0.22 um from the emitter Metal1. The bottom plates, all
       on VSS, are one Metal5 plate. layout/wide_space.py measures M1.e,
       M1.f, Mn.e, Mn.f and TM2.bR on the three cells, and the pending list
       carries the deck's miss as a tool row.
     - make rules in make check; tests/test_wide_space.py.
