Tian probe on a two-pole loop of ideal elements
.include ../../benches/tian_probe.spice

* OUTPUT STAGE
gm out 0 fwd 0 1m
ro out 0 100k
co out 0 50p

* FEEDBACK RESISTOR AND INPUT LOAD
rfb out ret 50k
rin fwd 0 100k
cin fwd 0 2p

xtian ret fwd tian_probe

.control
set wr_singlescale
set wr_vecnames

* VOLTAGE INJECTION
ac dec 50 1k 100meg
let v_return = v(ret)
let v_forward = v(fwd)
wrdata loop_v.dat v_return v_forward

* CURRENT INJECTION
alter @v.xtian.vinj[acmag] = 0
alter @i.xtian.iinj[acmag] = 1
ac dec 50 1k 100meg
let i_forward = -i(v.xtian.vinj)
wrdata loop_i.dat i_forward
.endc
.end
