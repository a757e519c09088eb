clovref model: buffer and ladder gain, offset, transfer and noise

.option method=gear reltol=1e-4

* VBG and IBIAS as the core gives them, from sources that add no noise
vsup vdd 0 dc {vdd}
vin vbg 0 dc 1 ac 1
iin vdd ibias dc 10u
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vrsel rsel_drive 0 dc 0
rrsel rsel_drive rsel 1k

xenable vdd 0 en pdn pdn_b enable
xbuffer vdd 0 vbg inn vref ibias pdn pdn_b buffer
xladder vdd 0 vref inn rsel range_ladder
xcw4 ibias 0 cparasitic c=10f
xcw5 inn 0 cparasitic c=10f
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames

* POINTS FROM THE CORE RUN

* GAIN AND OFFSET
* VREF at VBG and at VBG + 10 mV, each range, at each temperature; point
* range * npoint + n holds temperature n
setplot const
let npoint = length(temperature)
let vref_base = vector(2 * npoint)
let vref_step = vector(2 * npoint)
let range = 0
while const.range < 2
  let level = const.range * vdd
  alter vrsel dc = $&level
  let point = 0
  while const.point < const.npoint
    let slot = const.range * const.npoint + const.point
    let celsius = const.temperature[const.point]
    let input = const.vbg_in[const.point]
    let input_step = input + 10m
    let bias = const.ibias_in[const.point]
    option temp=$&celsius
    alter iin dc = $&bias
    alter vin dc = $&input
    op
    let const.vref_base[const.slot] = v(vref)
    alter vin dc = $&input_step
    op
    let const.vref_step[const.slot] = v(vref)
    let const.point = const.point + 1
  end
  let const.range = const.range + 1
end
setplot const
let vref_low_0 = vref_base[0, npoint - 1]
let vref_high_0 = vref_step[0, npoint - 1]
let vref_low_1 = vref_base[npoint, 2 * npoint - 1]
let vref_high_1 = vref_step[npoint, 2 * npoint - 1]
let vbg = vbg_in
setscale temperature
wrdata buffer_dc.dat vbg vref_low_0 vref_high_0 vref_low_1 vref_high_1

* TRANSFER AND NOISE, EACH RANGE, AT THE CORNER TEMPERATURE
option temp=$&corner_temp
alter iin dc = $&ibias_corner
alter vin dc = $&vbg_corner
alter vrsel dc = 0
ac dec 10 0.1 10meg
wrdata buffer_ac_0.dat v(vref)
noise v(vref) vin dec 10 0.1 10meg
setplot previous
wrdata buffer_noise_0.dat onoise_spectrum
alter vrsel dc = $&vdd
ac dec 10 0.1 10meg
wrdata buffer_ac_1.dat v(vref)
noise v(vref) vin dec 10 0.1 10meg
setplot previous
wrdata buffer_noise_1.dat onoise_spectrum
.endc
.end
