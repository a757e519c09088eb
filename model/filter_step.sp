clovref model: filter time constant from a step on VBG_RAW

.option method=gear reltol=1e-4

* VBG_RAW steps up by 10 mV at filter_step, and VREF follows VBG through the
* buffer, which is far faster than the filter.
vsup vdd 0 dc {vdd}
vin vbg_raw 0 pwl(0 {vbg_corner} {filter_step} {vbg_corner} {filter_step + 10n} {vbg_corner + 10m})
iin vdd ibias dc {ibias_corner}
vpg pg 0 dc {pg_corner}
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vrsel rsel_drive 0 dc 0
rrsel rsel_drive rsel 1k

xperiphery vdd 0 en rsel vref pg vbg_raw ibias pdn pdn_b inn inn periphery
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vref)
tran 20n $&filter_end
let vref = v(vref)
wrdata filter_step.dat vref
.endc
.end
