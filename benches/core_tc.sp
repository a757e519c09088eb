clovref core temperature coefficient at VBG_RAW, box method

.param vdd=3.3 rsel=0 en=1
.include ../circuits/clovref.spice
.option method=gear reltol=1e-4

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
* Each temperature's operating point is a 300 us power-up (see the tc
* bench), with the same 500 ns steps.
optran 0 0 0 500n 300u 10u

* one operating point a temperature, as in the tc bench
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
