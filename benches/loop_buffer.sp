clovref buffer loop gain, opened at INN by Tian's method

.param vdd=3.3 rsel=0 cload=10p en=1
.include ../circuits/clovref.spice
.include tian_probe.spice
.option method=gear reltol=1e-4

* Top level of clovref with the buffer loop opened between the ladder's
* selected tap and the buffer's inverting input.
.subckt clovref_buffer_open VDD VSS EN RSEL VREF
xenable VDD VSS EN PDN PDN_B enable
xcore VDD VSS PDN PDN_B PG VBG_RAW IBIAS core
xstartup VDD VSS PG PDN PDN_B startup
xfilter VBG_RAW VBG VSS PDN noise_filter
xbuffer VDD VSS VBG INN VREF IBIAS PDN PDN_B buffer
xladder VDD VSS VREF TAP RSEL range_ladder
xtian TAP INN tian_probe
xcw1 PG VSS cparasitic c=20f
xcw2 VBG_RAW VSS cparasitic c=20f
xcw3 VBG VSS cparasitic c=20f
xcw4 IBIAS VSS cparasitic c=10f
xcw5 INN VSS cparasitic c=10f
xcw6 PDN VSS cparasitic c=30f
xcw7 PDN_B VSS cparasitic c=30f
.ends clovref_buffer_open

vsup vdd 0 dc {vdd}
ven en_drive 0 dc {en*vdd}
ren en_drive en 1k
vrsel rsel_drive 0 dc {rsel*vdd}
rrsel rsel_drive rsel 1k

xdut vdd 0 en rsel vref clovref_buffer_open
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
let v_return = v(xdut.tap)
let v_forward = v(xdut.inn)
wrdata loop_v.dat v_return v_forward

* CURRENT INJECTION
alter @v.xdut.xtian.vinj[acmag] = 0
alter @i.xdut.xtian.iinj[acmag] = 1
ac dec 20 10 100meg
let i_forward = -i(v.xdut.xtian.vinj)
wrdata loop_i.dat i_forward
.endc
.end
