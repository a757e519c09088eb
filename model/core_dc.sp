clovref model: core against temperature and supply, and noise at VREF

* trtol=50 loosens only the power-up path of each optran, as in the tc bench
.option method=gear reltol=1e-4 trtol=50

vsup vdd 0 dc {vdd} ac 1
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vrsel rsel_drive 0 dc 0
rrsel rsel_drive rsel 1k

* The two drawn cells joined as in clovref_open, both loops closed. The
* buffer's bias current is read in a zero source on IBIAS, because the
* periphery's nets are not reachable once it is extracted.
xcore vdd 0 pdn pdn_b pg pg vbg_raw ibias_core core
vibias ibias_core ibias 0
xperiphery vdd 0 en rsel vref pg vbg_raw ibias pdn pdn_b inn inn periphery
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames

* Each operating point is a power-up of its own, as in the tc bench: Newton
* from zero finds the off state of the core loop.
optran 0 0 0 500n 300u 10u

* TEMPERATURE
setplot const
let npoint = ceil(105 / tc_step) + 1
let temperature = vector(npoint) * tc_step - 20
let temperature[npoint - 1] = 85
let vbg_raw_t = vector(npoint)
let pg_t = vector(npoint)
let ibias_t = vector(npoint)
let vref_t = vector(npoint)
let point = 0
while const.point < const.npoint
  let celsius = const.temperature[const.point]
  option temp=$&celsius
  op
  let const.vbg_raw_t[const.point] = v(vbg_raw)
  let const.pg_t[const.point] = v(pg)
  let const.ibias_t[const.point] = i(vibias)
  let const.vref_t[const.point] = v(vref)
  let const.point = const.point + 1
end
setplot const
let vbg_raw = vbg_raw_t
let pg = pg_t
let ibias = ibias_t
let vref = vref_t
setscale temperature
wrdata core_tc.dat vbg_raw pg ibias vref

* SUPPLY, AT THE CORNER TEMPERATURE
option temp=$&corner_temp
let supply = vector(3)
let supply[0] = vdd_low
let supply[1] = vdd_high
let supply[2] = vdd
let vbg_raw_s = vector(3)
let point = 0
while const.point < 3
  let volts = const.supply[const.point]
  alter vsup dc = $&volts
  op
  let const.vbg_raw_s[const.point] = v(vbg_raw)
  let const.point = const.point + 1
end
setplot const
let vbg_raw = vbg_raw_s
setscale supply
wrdata core_supply.dat vbg_raw

* NOISE AT VREF, EACH RANGE
* The operating point of each .noise is read first, so that a run left in
* the off state is caught.
alter vsup dc = $&vdd
let vref_n = vector(2)
op
let const.vref_n[0] = v(vref)
setplot const
noise v(vref) vsup dec 10 0.1 10meg
setplot previous
wrdata core_noise_0.dat onoise_spectrum
alter vrsel dc = $&vdd
op
let const.vref_n[1] = v(vref)
setplot const
noise v(vref) vsup dec 10 0.1 10meg
setplot previous
wrdata core_noise_1.dat onoise_spectrum
setplot const
let range = vector(2)
let vref = vref_n
setscale range
wrdata core_noise_op.dat vref
.endc
.end
