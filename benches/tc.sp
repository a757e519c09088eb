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
* of its own. Steps of 1 us give the same VREF to 10 uV in half the time of
* 100 ns steps.
optran 0 0 0 1u 300u 10u

* One operating point a temperature. A .dc temp sweep carries each solution
* over to the next point and drifted into a false state of the core loop.
setplot const
let temperature = vector(22) * 5 - 20
let vref_t = vector(22)
let vbg_t = vector(22)
let vbg_raw_t = vector(22)
let point = 0
foreach celsius -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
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
