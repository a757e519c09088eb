# Resistor thermal noise in .noise

The kit's rppd and rhigh are r3_cmc models loaded through OSDI. We checked that they make thermal noise in ngspice's .noise before trusting any noise figure that relies on them (the filter resistor and the range ladder).

The bench benches/resistor_noise.sp was run on 25 December 2026 (machine clock) with ngspice-45 and the default sparse solver. It holds one rppd and one rhigh, each 2 by 40 um, each alone from its own node to ground. Each node is driven only by a 0 A current source with an AC magnitude of 1, which gives .noise an input without loading the node. The resistance is read from the AC transfer at 1 kHz, and the output noise density is compared with sqrt(4kTR) at 27 C. Both resistors carry no DC current, so no flicker noise is expected.

| Resistor | R at 1 kHz | Expected sqrt(4kTR) | .noise, 1 kHz to 1 MHz | .noise, 10 MHz |
|---|---|---|---|---|
| rppd 2 x 40 um | 5.204 kOhm | 9.2877 nV/rtHz | 9.2877 nV/rtHz | 9.2877 nV/rtHz |
| rhigh 2 x 40 um | 28.41 kOhm | 21.702 nV/rtHz | 21.702 nV/rtHz | 21.701 nV/rtHz |

Both agree with sqrt(4kTR) to within 1 ppm up to 1 MHz. The small drop at 10 MHz comes from the resistors' own distributed capacitance. The r3_cmc resistors therefore give correct thermal noise in .noise, and no correction is needed in the noise benches.

To run the bench by hand, copy the kit's ngspice .spiceinit next to it and set PDK_ROOT and PDK=ihp-sg13g2. The .spiceinit builds its OSDI paths from PDK, so with PDK naming another kit the r3_cmc model is not loaded and the deck does not run.
