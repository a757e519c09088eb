clovref restart after short and long power-down and a supply dip

.param vdd=3.3 rsel=0
.include ../circuits/clovref.spice
.option method=gear reltol=1e-4

* SUPPLY AND CONTROLS
* EN low for 1 us at 150 us and for 1 ms at 300 us, then VDD down to
* 2.0 V for 5 us at 1450 us
vsup vdd 0 pwl(0 0 10u {vdd} 1450u {vdd} 1450.1u 2.0 1455u 2.0 1455.1u {vdd})
ven en_drive 0 pwl(0 0 10u 0 10.01u {vdd} 150u {vdd} 150.01u 0 151u 0 151.01u {vdd}
+ 300u {vdd} 300.01u 0 1300u 0 1300.01u {vdd})
ren en_drive en 1k
vrsel rsel_drive 0 dc {rsel*vdd}
rrsel rsel_drive rsel 1k

xdut vdd 0 en rsel vref clovref
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vref)
tran 20n 1600u uic
wrdata restart.dat vref
.endc
.end
