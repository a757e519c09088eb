clovref temperature coefficient, box method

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
* and ngspice's own fallback stops before the filter has charged. Newton from
* zero finds the off state at every temperature, so each point is a power-up
* of its own. Steps of 500 ns give the same VREF as 100 ns steps in half the
* time; 1 us steps stopped with "timestep too small" in some mismatch samples.
optran 0 0 0 500n 300u 10u

* Steps of 10 C: against 5 C steps the curvature of VBG moves the box by
* under 0.1 ppm/C, and make records keeps a sweep in 1 C steps.
* One operating point a temperature. A .dc temp sweep carries each solution
* over to the next point and drifted into a false state of the core loop.
setplot const
let temperature = vector(12) * 10 - 20
let temperature[11] = 85
let vref_t = vector(12)
let vbg_t = vector(12)
let vbg_raw_t = vector(12)
let point = 0
foreach celsius -20 -10 0 10 20 30 40 50 60 70 80 85
  option temp=$celsius
  op
  let const.vref_t[const.point] = v(vref)
  let const.vbg_t[const.point] = v(xdut.xblocks.vbg)
  let const.vbg_raw_t[const.point] = v(xdut.xblocks.vbg_raw)
  let const.point = const.point + 1
end
setplot const
let vref = vref_t
let vbg = vbg_t
let vbg_raw = vbg_raw_t
setscale temperature
wrdata tc.dat vref vbg vbg_raw
.endc
.end
