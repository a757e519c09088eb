clovref temperature coefficient, box method

* One deck for three benches: tc (VREF, 10 C steps), core_tc (VBG_RAW of the
* extracted core, same sweep) and the records' tc_fine (tstep = 1, 1 C steps).
.param vdd=3.3 rsel=0 en=1 tstep=10
.csparam tc_step={tstep}
.include ../circuits/clovref.spice
* trtol=50 only loosens the power-up path of each point's optran. VREF and
* VBG at its end matched the default's to 0.1 uV at slow, in 37% less time.
.option method=gear reltol=1e-4 trtol=50

vsup vdd 0 dc {vdd}
ven en_drive 0 dc {en*vdd}
ren en_drive en 1k
vrsel rsel_drive 0 dc {rsel*vdd}
rrsel rsel_drive rsel 1k

* The core is loaded as in use: start-up on PG, the filter and buffer on
* VBG_RAW and IBIAS, and the ladder closing the buffer loop.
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

* Points from -20 C in steps of tstep, and 85 C last. Steps of 10 C: against
* 5 C steps the curvature of VBG moves the box by under 0.1 ppm/C, and make
* records keeps a sweep in 1 C steps.
* One operating point a temperature. A .dc temp sweep carries each solution
* over to the next point and drifted into a false state of the core loop.
setplot const
let npoint = ceil(105 / tc_step) + 1
let temperature = vector(npoint) * tc_step - 20
let temperature[npoint - 1] = 85
let vref_t = vector(npoint)
let vbg_t = vector(npoint)
let vbg_raw_t = vector(npoint)
let point = 0
while const.point < const.npoint
  let celsius = const.temperature[const.point]
  option temp=$&celsius
  op
  let const.vref_t[const.point] = v(vref)
  let const.vbg_t[const.point] = v(xdut.xblocks.xperiphery.vbg)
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
