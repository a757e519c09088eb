Resistor ladder written in every wrdata form the benches use

* LADDER 3 V TO GROUND, 1 mA
vdd vdd 0 dc 3 ac 1
rtop vdd vref 1k
rmid vref vbg 800
rlow vbg vbg_raw 160
rbot vbg_raw 0 1.04k tc1=1m

* POLE AT 10 KHZ ON VREF (RTOP || 2K = 666.7 OHM)
cref vref 0 23.873241n

.control
set wr_singlescale
set wr_vecnames

op
wrdata op.dat vref vbg vbg_raw

ac dec 10 100 10meg
let vbg_raw = v(vbg_raw)
wrdata psrr.dat vref vbg_raw

noise v(vref) vdd dec 50 10 10meg 1
setplot noise1
wrdata noise.dat onoise_spectrum
set filetype=ascii
write noise_devices.raw all

* one operating point a temperature, written as the tc bench writes it
setplot const
let temperature = vector(22) * 5 - 20
let vref_t = vector(22)
let vbg_t = vector(22)
let vbg_raw_t = vector(22)
let point = 0
foreach celsius -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$celsius
  op
  let const.vref_t[const.point] = v(vref)
  let const.vbg_t[const.point] = v(vbg)
  let const.vbg_raw_t[const.point] = v(vbg_raw)
  let const.point = const.point + 1
end
setplot const
let vref = vref_t
let vbg = vbg_t
let vbg_raw = vbg_raw_t
setscale temperature
wrdata tc.dat vref vbg vbg_raw
option temp=27

tran 1u 20u
wrdata tran.dat vref
.endc
.end
