clovref error amplifier loop gain, opened at PG by Tian's method

.param vdd=3.3 rsel=0 cload=10p en=1
.include ../circuits/clovref.spice
.include tian_probe.spice
.option method=gear reltol=1e-4

* Top level of clovref with the core loop opened between the error
* amplifier's output and every gate on PG (mirror, amplifier bias, start-up).
.subckt clovref_ea_open VDD VSS EN RSEL VREF
xenable VDD VSS EN PDN PDN_B enable
xptat VDD VSS PG VA VB VBG_RAW IBIAS NBIAS PDN PDN_B ptat_core
xamp VDD VSS VA VB PG_DRIVE PG NBIAS PDN PDN_B error_amp
xtian PG_DRIVE PG tian_probe
xstartup VDD VSS PG PDN PDN_B startup
xfilter VBG_RAW VBG VSS PDN noise_filter
xbuffer VDD VSS VBG INN VREF IBIAS PDN PDN_B buffer
xladder VDD VSS VREF INN RSEL range_ladder
xcw1 PG VSS cparasitic c=20f
xcw2 VBG_RAW VSS cparasitic c=20f
xcw3 VBG VSS cparasitic c=20f
xcw4 IBIAS VSS cparasitic c=10f
xcw5 INN VSS cparasitic c=10f
xcw6 PDN VSS cparasitic c=30f
xcw7 PDN_B VSS cparasitic c=30f
.ends clovref_ea_open

vsup vdd 0 dc {vdd}
ven en_drive 0 dc {en*vdd}
ren en_drive en 1k
vrsel rsel_drive 0 dc {rsel*vdd}
rrsel rsel_drive rsel 1k

xdut vdd 0 en rsel vref clovref_ea_open
cload vref 0 {cload}

.control
set wr_singlescale
set wr_vecnames

* Every operating point comes from a 300 us power-up with a 10 us supply ramp,
* so the start-up acts as on silicon. Newton alone fails on the core loop,
* and ngspice's own fallback stops before the filter has charged.
optran 0 0 0 100n 300u 10u
op
let vbg = v(xdut.vbg)
let vbg_raw = v(xdut.vbg_raw)
wrdata op.dat vref vbg vbg_raw

* VOLTAGE INJECTION
ac dec 20 10 100meg
let v_return = v(xdut.pg_drive)
let v_forward = v(xdut.pg)
wrdata loop_v.dat v_return v_forward

* CURRENT INJECTION
alter @v.xdut.xtian.vinj[acmag] = 0
alter @i.xdut.xtian.iinj[acmag] = 1
ac dec 20 10 100meg
let i_forward = -i(v.xdut.xtian.vinj)
wrdata loop_i.dat i_forward
.endc
.end
