clovref temperature coefficient, box method, 1 C steps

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
* and ngspice's own fallback stops before the filter has charged.
optran 0 0 0 500n 300u 10u

* One operating point a temperature, in 1 C steps. A .dc temp sweep carries
* each solution over to the next point and drifted into a false state of the
* core loop.
setplot const
let temperature = vector(106) - 20
let vref_t = vector(106)
let vbg_t = vector(106)
let vbg_raw_t = vector(106)
let point = 0
while const.point < 106
  let celsius = const.temperature[const.point]
  option temp=$&celsius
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
