clovref model: core power-up and supply drop-out

.option method=gear reltol=1e-4

* SUPPLY AND ENABLE
* supply up with EN low, EN high at en_rise, then from supply_fall the supply
* falls slowly to 1 V for the drop-out
vsup vdd 0 pwl(0 0 {en_rise} {vdd} {supply_fall} {vdd} 800u 1)
ven en_drive 0 pwl(0 0 {en_rise} 0 {en_rise + 10n} {vdd} {supply_fall} {vdd} 800u 1)
ren en_drive en 1k
vrsel rsel_drive 0 dc 0
rrsel rsel_drive rsel 1k

* The core loaded by the periphery as in use. Only port voltages are saved,
* and VBG is computed from VBG_RAW with the filter's time constant.
xcore vdd 0 pdn pdn_b pg pg vbg_raw ibias core
xperiphery vdd 0 en rsel vref pg vbg_raw ibias pdn pdn_b inn inn periphery
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vbg_raw)
tran 100n 800u uic
let supply = v(vdd)
let vbg_raw = v(vbg_raw)
wrdata core_start.dat supply vbg_raw
.endc
.end
