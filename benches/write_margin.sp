* ENABIS cell write margin, wordline ramp with bitlines at VDD and 0

* The wordline is ramped slowly enough (200 ns to 1.5 VDD) that the cell follows it quasi-statically,
* and the margin is VDD less the wordline voltage at the cell where DN and DNB cross. The ramp runs
* past VDD so that a cell which flips only above VDD gives a negative margin instead of no figure.
* Order: initial write of DN = 1 at the nominal assist, then at the weakest assist the vwal row
* allows 0 over 1 and 1 over 0, then the same two at the nominal assist.

* supply ramp
VDD vdd 0 pwl(0 0 2n {vdd})

* bitlines, DN = 1 first, then 0 over 1 and 1 over 0 twice
VBLS bls 0 pwl(0 0 2n {vdd} 19n {vdd} 19.2n 0 222n 0 222.2n {vdd} 426n {vdd} 426.2n 0
+ 630n 0 630.2n {vdd})
RBL bls bl 1k
VBLBS blbs 0 pwl(0 0 19n 0 19.2n {vdd} 222n {vdd} 222.2n 0 426n 0 426.2n {vdd} 630n {vdd} 630.2n 0)
RBLB blbs blb 1k

* wordline, one pulse for the initial write and four slow ramps
VWLS wls 0 pwl(0 0 4n 0 4.2n {vdd} 7n {vdd} 7.2n 0
+ 20n 0 220n {1.5 * vdd} 220.2n 0
+ 224n 0 424n {1.5 * vdd} 424.2n 0
+ 428n 0 628n {1.5 * vdd} 628.2n 0
+ 632n 0 832n {1.5 * vdd} 832.2n 0)
RWL wls wl 500

* WAL, nominal for the initial write, weakest for the first pair, nominal for the second
VWALS wals 0 pwl(0 0 2n 0 3n {(rng > 0.5 ? -0.30 : -0.10) * vdd} 8n {(rng > 0.5 ? -0.30 : -0.10) * vdd}
+ 8.5n {(rng > 0.5 ? -0.27 : -0.07) * vdd} 425n {(rng > 0.5 ? -0.27 : -0.07) * vdd}
+ 425.5n {(rng > 0.5 ? -0.30 : -0.10) * vdd})
RWAL wals wal 1k

X1 bl blb wl wal vdd 0 enabis_cell8t

.control
save v(vdd) v(wl) v(x1.dn) v(x1.dnb)
tran 0.1n 834n 0 1n
let gap = v(x1.dn) - v(x1.dnb)
let supply = v(vdd)[length(v(vdd)) - 1]

* initial state must be DN = 1
meas tran gap_start find gap at=19n > /dev/null
if gap_start < 0.5 * supply
  echo "write_margin: initial write failed, DN - DNB = $&gap_start V"
  quit 1
end

* flip points, one crossing in each ramp
meas tran t_weak_0 when gap=0 fall=1 td=20n > /dev/null
meas tran t_weak_1 when gap=0 rise=1 td=224n > /dev/null
meas tran t_nom_0 when gap=0 fall=1 td=428n > /dev/null
meas tran t_nom_1 when gap=0 rise=1 td=632n > /dev/null
if t_weak_0 > 220e-9 | t_weak_1 > 424e-9 | t_nom_0 > 628e-9 | t_nom_1 > 832e-9
  echo "write_margin: a flip fell outside its ramp"
  quit 1
end
meas tran wl_weak_0 find v(wl) at=t_weak_0 > /dev/null
meas tran wl_weak_1 find v(wl) at=t_weak_1 > /dev/null
meas tran wl_nom_0 find v(wl) at=t_nom_0 > /dev/null
meas tran wl_nom_1 find v(wl) at=t_nom_1 > /dev/null

* the higher flip wordline of each pair sets its margin
let flip_weak = wl_weak_0
if wl_weak_1 > wl_weak_0
  let flip_weak = wl_weak_1
end
let flip_nominal = wl_nom_0
if wl_nom_1 > wl_nom_0
  let flip_nominal = wl_nom_1
end
let margin = (supply - flip_weak) * 1000
let margin_nominal = (supply - flip_nominal) * 1000
echo "write_margin = $&margin"
echo "write_margin_nominal = $&margin_nominal"
.endc

.end
