clovref model: the whole circuit at the agreement points, one supply

* trtol=50 loosens only the power-up path of each optran, as in the tc bench
.option method=gear reltol=1e-4 trtol=50

vsup vdd 0 dc {supply}
ven en_drive 0 dc {supply}
ren en_drive en 1k
vrsel rsel_drive 0 dc 0
rrsel rsel_drive rsel 1k

xdut vdd 0 en rsel vref clovref
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames

* Every point is a power-up of its own, as in the tc bench.
optran 0 0 0 500n 300u 10u

* POINTS FROM THE CORE RUN

* point range * npoint + n holds temperature n
setplot const
let npoint = length(temperature)
let vref_all = vector(2 * npoint)
let range = 0
while const.range < 2
  let level = const.range * supply
  alter vrsel dc = $&level
  let point = 0
  while const.point < const.npoint
    let slot = const.range * const.npoint + const.point
    let celsius = const.temperature[const.point]
    option temp=$&celsius
    op
    let const.vref_all[const.slot] = v(vref)
    let const.point = const.point + 1
  end
  let const.range = const.range + 1
end
setplot const
let vref_0 = vref_all[0, npoint - 1]
let vref_1 = vref_all[npoint, 2 * npoint - 1]
setscale temperature
wrdata $datafile vref_0 vref_1
.endc
.end
