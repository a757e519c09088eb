clovref error amplifier loop gain, opened at PG by Tian's method

.param vdd=3.3 rsel=0 cload=10p en=1
.include ../circuits/clovref.spice
.include tian_probe.spice
.option method=gear reltol=1e-4

vsup vdd 0 dc {vdd}
ven en_drive 0 dc {en*vdd}
ren en_drive en 1k
vrsel rsel_drive 0 dc {rsel*vdd}
rrsel rsel_drive rsel 1k

* clovref with the core loop opened between the error amplifier's output
* (pg_out) and every gate on PG (mirror, amplifier bias, start-up), and the
* buffer loop closed.
xdut vdd 0 en rsel vref pg_out pg inn inn clovref_open
xtian pg_out pg tian_probe
cload vref 0 {cload}

.control
set wr_singlescale
set wr_vecnames

* Every operating point comes from a 300 us power-up with a 10 us supply ramp,
* so the start-up acts as on silicon. Newton alone fails on the core loop,
* and ngspice's own fallback stops before the filter has charged. With
* 100 ns steps the margin scattered by up to 6 deg between loads and ranges,
* which this loop cannot tell apart; 500 ns steps agree to 0.1 deg in half
* the time.
optran 0 0 0 500n 300u 10u
op
let vbg = v(xdut.xperiphery.vbg)
let vbg_raw = v(xdut.vbg_raw)
wrdata op.dat vref vbg vbg_raw

* VOLTAGE INJECTION
ac dec 20 10 100meg
let v_return = v(pg_out)
let v_forward = v(pg)
wrdata loop_v.dat v_return v_forward

* CURRENT INJECTION
alter @v.xtian.vinj[acmag] = 0
alter @i.xtian.iinj[acmag] = 1
ac dec 20 10 100meg
let i_forward = -i(v.xtian.vinj)
wrdata loop_i.dat i_forward
.endc
.end
