clovref model: core against temperature and supply, and noise at VBG

.option method=gear reltol=1e-4

vsup vdd 0 dc {vdd} ac 1
ven en_drive 0 dc {vdd}
ren en_drive en 1k

xenable vdd 0 en pdn pdn_b enable
xcore vdd 0 pdn pdn_b pg pg vbg_raw ibias core
xstartup vdd 0 pg pdn pdn_b startup
xfilter vbg_raw vbg 0 pdn noise_filter
xcw1 pg 0 cparasitic c=20f
xcw2 vbg_raw 0 cparasitic c=20f
xcw3 vbg 0 cparasitic c=20f

* buffer bias input, the 4/4 um diode of the buffer's mirror
vibias ibias ibias_load 0
xload ibias_load ibias_load 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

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
let vbg_t = vector(npoint)
let ibias_t = vector(npoint)
let point = 0
while const.point < const.npoint
  let celsius = const.temperature[const.point]
  option temp=$&celsius
  op
  let const.vbg_raw_t[const.point] = v(vbg_raw)
  let const.vbg_t[const.point] = v(vbg)
  let const.ibias_t[const.point] = i(vibias)
  let const.point = const.point + 1
end
setplot const
let vbg_raw = vbg_raw_t
let vbg = vbg_t
let ibias = ibias_t
setscale temperature
wrdata core_tc.dat vbg_raw vbg ibias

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

* NOISE AT VBG
noise v(vbg) vsup dec 10 0.1 10meg
setplot previous
wrdata core_noise.dat onoise_spectrum
.endc
.end
