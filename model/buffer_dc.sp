clovref model: gain and offset of the periphery from VBG_RAW to VREF

.option method=gear reltol=1e-4

* The core's outputs from sources: VBG_RAW, the bias current into IBIAS, and
* PG at the core's level so that the start-up stays released. The filter has
* no DC error, so VBG equals VBG_RAW here.
vsup vdd 0 dc {vdd}
vin vbg_raw 0 dc 1
iin vdd ibias dc 10u
vpg pg 0 dc 1
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vrsel rsel_drive 0 dc 0
rrsel rsel_drive rsel 1k

xperiphery vdd 0 en rsel vref pg vbg_raw ibias pdn pdn_b inn inn periphery
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames

* POINTS FROM THE CORE RUN

* VREF at VBG_RAW and at VBG_RAW + 10 mV, each range, at each temperature;
* point range * npoint + n holds temperature n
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
    let gate = const.pg_in[const.point]
    option temp=$&celsius
    alter iin dc = $&bias
    alter vpg dc = $&gate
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
.endc
.end
