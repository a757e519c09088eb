Lone-resistor thermal noise of rppd and rhigh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

* A current source of 0 A gives .noise its input without loading the node.

* RPPD
xrppd nppd 0 0 rppd w=2u l=40u b=0 m=1
ippd 0 nppd dc 0 ac 1

* RHIGH
xrhigh nhigh 0 0 rhigh w=2u l=40u b=0 m=1
ihigh 0 nhigh dc 0 ac 1

.control
let fourkt = 4 * 1.380649e-23 * (27 + 273.15)

* RESISTANCE FROM THE AC TRANSFER
ac lin 1 1k 1k
let r_ppd = mag(v(nppd))
let r_high = mag(v(nhigh))
print r_ppd r_high

* RPPD
noise v(nppd) ippd dec 1 1k 10meg
setplot noise1
let expected = sqrt(fourkt * ac1.r_ppd)
let ratio = onoise_spectrum / expected
print expected
print onoise_spectrum ratio

* RHIGH
noise v(nhigh) ihigh dec 1 1k 10meg
setplot noise3
let expected = sqrt(fourkt * ac1.r_high)
let ratio = onoise_spectrum / expected
print expected
print onoise_spectrum ratio
.endc
.end
