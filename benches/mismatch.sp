clovref operating point for mismatch samples

.param vdd=3.3 rsel=0 en=1
.include ../circuits/clovref.spice
.option method=gear reltol=1e-4

vsup vdd 0 dc {vdd}
ven en_drive 0 dc {en*vdd}
ren en_drive en 1k
vrsel rsel_drive 0 dc {rsel*vdd}
rrsel rsel_drive rsel 1k

xdut vdd 0 en rsel vref clovref
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames

* Every operating point comes from a 300 us power-up with a 10 us supply ramp,
* so the start-up acts as on silicon. Newton alone fails on the core loop,
* and ngspice's own fallback stops before the filter has charged. Steps of
* 500 ns gave the VREF of 100 ns steps to 10 nV at slow in half the time.
optran 0 0 0 500n 300u 10u
op
let vbg = v(xdut.xblocks.xperiphery.vbg)
let vbg_raw = v(xdut.xblocks.vbg_raw)
wrdata op.dat vref vbg vbg_raw
.endc
.end
