clovref restart after short and long power-down and a supply dip

.param vdd=3.3 rsel=0 cload=10p
.include ../circuits/clovref.spice
.option method=gear reltol=1e-4

* SUPPLY AND CONTROLS
* EN low for 1 us at 150 us and for 1 ms at 320 us, then VDD down to
* 2.0 V for 5 us at 1490 us. Each recovery has 170 us before the next event.
vsup vdd 0 pwl(0 0 10u {vdd} 1490u {vdd} 1490.1u 2.0 1495u 2.0 1495.1u {vdd})
ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd} 150u {vdd} 150.01u 0 151u 0 151.01u {vdd}
+ 320u {vdd} 320.01u 0 1320u 0 1320.01u {vdd})
ren en_drive en 1k
vrsel rsel_drive 0 dc {rsel*vdd}
rrsel rsel_drive rsel 1k

xdut vdd 0 en rsel vref clovref
cload vref 0 {cload}

.control
set wr_singlescale
set wr_vecnames
save v(vref)
tran 100n 1670u uic
wrdata restart.dat vref
.endc
.end
