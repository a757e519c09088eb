clovref model: RSEL steps and power-down of the periphery

.option method=gear reltol=1e-4

* RSEL up at rsel_rise and down at rsel_fall, EN low at en_fall
vsup vdd 0 dc {vdd}
vin vbg_raw 0 dc {vbg_corner}
iin vdd ibias dc {ibias_corner}
vpg pg 0 dc {pg_corner}
ven en_drive 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall + 10n} 0)
ren en_drive en 1k
vrsel rsel_drive 0 pwl(0 0 {rsel_rise} 0 {rsel_rise + 10n} {vdd} {rsel_fall} {vdd} {rsel_fall + 10n} 0)
rrsel rsel_drive rsel 1k

xperiphery vdd 0 en rsel vref pg vbg_raw ibias pdn pdn_b inn inn periphery
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vref)
tran 2n 35u
let vref = v(vref)
wrdata buffer_step.dat vref
.endc
.end
