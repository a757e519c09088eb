clovref function: power-up, range change, power-down and restart

.param vdd=3.3 rsel=0 cload=10p
.include ../circuits/clovref.spice
.option method=gear reltol=1e-4

* SUPPLY AND CONTROLS
* supply ramps from zero in 10 us while EN is held low
vsup vdd 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd} 260u {vdd} 260.01u 0 280u 0 280.01u {vdd})
ren en_drive en 1k
vrsel rsel_drive 0 pwl(0 {rsel*vdd} 200u {rsel*vdd} 200.01u {(1-rsel)*vdd} 230u {(1-rsel)*vdd} 230.01u {rsel*vdd})
rrsel rsel_drive rsel 1k

xdut vdd 0 en rsel vref clovref
cload vref 0 {cload}

.control
set wr_singlescale
set wr_vecnames
* Only the ports are saved, because the macro's flat extraction renames every
* inner net (xblocks/VBG_RAW becomes xblocks_VBG_RAW).
save v(vref) i(vsup)
tran 20n 450u uic
let idd = -i(vsup)
wrdata function.dat vref idd
.endc
.end
