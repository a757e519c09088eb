clovref model: core and filter power-up, and supply drop-out

.option method=gear reltol=1e-4

* SUPPLY AND ENABLE
* supply up with EN low, EN high at en_rise, then from supply_fall the supply
* falls slowly to 1 V for the drop-out
vsup vdd 0 pwl(0 0 {en_rise} {vdd} {supply_fall} {vdd} 800u 1)
ven en_drive 0 pwl(0 0 {en_rise} 0 {en_rise + 10n} {vdd} {supply_fall} {vdd} 800u 1)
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
save v(vdd) v(vbg_raw) v(vbg)
tran 100n 800u uic
let supply = v(vdd)
let vbg_raw = v(vbg_raw)
let vbg = v(vbg)
wrdata core_start.dat supply vbg_raw vbg
.endc
.end
