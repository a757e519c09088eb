clovref overshoot after a rising RSEL edge

.param vdd=3.3 cload=10p
.include ../circuits/clovref.spice
.option method=gear reltol=1e-4

* SUPPLY AND CONTROLS
* Power-up in the 1.5 V range, then RSEL rises at 150 us, after more than
* eight filter time constants at the slow corner.
vsup vdd 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_drive en 1k
vrsel rsel_drive 0 pwl(0 0 150u 0 150.01u {vdd})
rrsel rsel_drive rsel 1k

xdut vdd 0 en rsel vref clovref
cload vref 0 {cload}

.control
set wr_singlescale
set wr_vecnames
save v(vref)
tran 20n 180u uic
wrdata overshoot.dat vref
.endc
.end
