* ENABIS column alone: writes of both values at rows 0 and 15, VWAL error

.param tclk={rng>0.5?5.2e-9:1.6e-9}
.param vsup={rng>0.5?vddl:vdd}
.param early={rng>0.5?1:0}
.param tedge=100e-12
.csparam period={tclk}
.csparam supply={vsup}
.csparam lrange={early}

* supply ramp with WAL grounded and the bitlines high
VDD vdd 0 pwl(0 0 1n {rng > 0.5 ? vddl : vdd})

* control sources, each through a kit buffer
* Access p0 edges: an assisted write of 0 into every row at 2, so that no cell starts from its
* metastable point, then writes at 8 (row 0, D = 1), 14 (row 15, D = 1), 20 (row 0, D = 0) and
* 26 (row 15, D = 0). As in the macro, the low bitline is driven from p0 and returned with WAL's
* release at p4, a phase before the wordline falls.
VBL bl_src 0 pwl(0 0 1n {vsup}
+ {2*tclk} {vsup} {2*tclk+tedge} 0 {6*tclk} 0 {6*tclk+tedge} {vsup}
+ {20*tclk} {vsup} {20*tclk+tedge} 0 {24*tclk} 0 {24*tclk+tedge} {vsup}
+ {26*tclk} {vsup} {26*tclk+tedge} 0 {30*tclk} 0 {30*tclk+tedge} {vsup})
VBLB blb_src 0 pwl(0 0 1n {vsup}
+ {8*tclk} {vsup} {8*tclk+tedge} 0 {12*tclk} 0 {12*tclk+tedge} {vsup}
+ {14*tclk} {vsup} {14*tclk+tedge} 0 {18*tclk} 0 {18*tclk+tedge} {vsup})
VPRE pre_src 0 pwl(0 0
+ {3*tclk} 0 {3*tclk+tedge} {vsup} {6*tclk} {vsup} {6*tclk+tedge} 0
+ {9*tclk} 0 {9*tclk+tedge} {vsup} {12*tclk} {vsup} {12*tclk+tedge} 0
+ {15*tclk} 0 {15*tclk+tedge} {vsup} {18*tclk} {vsup} {18*tclk+tedge} 0
+ {21*tclk} 0 {21*tclk+tedge} {vsup} {24*tclk} {vsup} {24*tclk+tedge} 0
+ {27*tclk} 0 {27*tclk+tedge} {vsup} {30*tclk} {vsup} {30*tclk+tedge} 0)
VWL0 wl0_src 0 pwl(0 0
+ {4*tclk} 0 {4*tclk+tedge} {vsup} {7*tclk} {vsup} {7*tclk+tedge} 0
+ {10*tclk} 0 {10*tclk+tedge} {vsup} {13*tclk} {vsup} {13*tclk+tedge} 0
+ {22*tclk} 0 {22*tclk+tedge} {vsup} {25*tclk} {vsup} {25*tclk+tedge} 0)
VWL15 wl15_src 0 pwl(0 0
+ {4*tclk} 0 {4*tclk+tedge} {vsup} {7*tclk} {vsup} {7*tclk+tedge} 0
+ {16*tclk} 0 {16*tclk+tedge} {vsup} {19*tclk} {vsup} {19*tclk+tedge} 0
+ {28*tclk} 0 {28*tclk+tedge} {vsup} {31*tclk} {vsup} {31*tclk+tedge} 0)
VIDLE idle_src 0 pwl(0 0 {4*tclk} 0 {4*tclk+tedge} {vsup} {7*tclk} {vsup} {7*tclk+tedge} 0)
VRNG rng_src 0 pwl(0 0 1n {rng > 0.5 ? vddl : 0})

* PRE and BOOST on buf_4, as the sequencer drives them
* The bitlines go on buf_2, whose 2 um high-VT pull-up returns a line at about the pace of the
* 1.50 um precharge PMOS.
XBBL bl_src 0 0 vdd vdd bl sky130_fd_sc_hd__buf_2
XBBLB blb_src 0 0 vdd vdd blb sky130_fd_sc_hd__buf_2
XBPRE pre_src 0 0 vdd vdd pre sky130_fd_sc_hd__buf_4
XBBOOST pre_src 0 0 vdd vdd boost sky130_fd_sc_hd__buf_4
XBRNG rng_src 0 0 vdd vdd rng_q sky130_fd_sc_hd__buf_4
XBWL0 wl0_src 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_4
XBWL15 wl15_src 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_4
XBIDLE idle_src 0 0 vdd vdd wl_idle sky130_fd_sc_hd__buf_4

* precharge, write driver and sense amplifier inputs on each bitline
* 9 fF is the charge that the three blocks' own devices take over a full swing, divided by VDD,
* with precharge off, the driver released and SAE low: 8.9 fF at tt 1.80 V, 9.0 fF at ss 0 C
* 1.30 V and 9.1 fF at ff 85 C 1.98 V, by ngspice on the blocks' schematics.
CLOADBL bl 0 9f
CLOADBLB blb 0 9f

* wordline wire estimates: 200 um of met1 across 16 columns at 0.1 fF/um, plus the access
* gates of the other 15 columns at 2.5 fF each
CWL0 wl0 0 58f
CWL15 wl15 0 58f

* the other 15 columns on PRE and BOOST, as in the macro: 40 fF of wire plus their gates
* (PRE 3.0 fF and BOOST 6.7 fF a column)
CPRE pre 0 85f
CBOOST boost 0 140f

XCOL bl blb wl0 wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl15 wal pre boost rng_q vdd 0 enabis_column

.save v(wal) v(pre) v(wl0) v(wl15) v(bl) v(blb)
+ v(xcol.xcell0.dn) v(xcol.xcell0.dnb) v(xcol.xcell7.dn) v(xcol.xcell7.dnb)
+ v(xcol.xcell15.dn) v(xcol.xcell15.dnb)
.tran 20p {35*tclk}

.control
run

* writes landed
let half = supply/2
let gap = v(xcol.xcell0.dn) - v(xcol.xcell0.dnb)
meas tran row0_init find gap at=$&period*8 > /dev/null
meas tran row0_first find gap at=$&period*20 > /dev/null
meas tran row0_second find gap at=$&period*34 > /dev/null
let gap = v(xcol.xcell15.dn) - v(xcol.xcell15.dnb)
meas tran row15_init find gap at=$&period*8 > /dev/null
meas tran row15_first find gap at=$&period*26 > /dev/null
meas tran row15_second find gap at=$&period*34 > /dev/null
let gap = v(xcol.xcell7.dn) - v(xcol.xcell7.dnb)
meas tran row7_init find gap at=$&period*8 > /dev/null
if row0_init > -half | row15_init > -half | row7_init > -half
  echo "column: the initial write of 0 did not land"
  quit 1
end
if row0_first < half | row15_first < half | row0_second > -half | row15_second > -half
  echo "column: a write did not land"
  quit 1
end

* VWAL from the written wordline's rise to the end of the write, four writes
* The write ends at whichever comes later, PRE falling or the low bitline back above 10 % of VDD.
* Each measure starts from a value that no run gives, because a failed measure keeps its old one.
let setting = -0.10
if lrange > 0.5
  let setting = -0.30
end
let error = 0
let tenth = supply/10
let lowline = (v(bl) + v(blb) - abs(v(bl) - v(blb)))/2
foreach access 8 20 14 26
  let start = $access*period
  if $access = 14 | $access = 26
    set line = wl15
  else
    set line = wl0
  end
  let up = -1
  let down = -1
  let returned = -1
  meas tran up when v($line)=$&half rise=1 td=$&start > /dev/null
  meas tran down when v(pre)=$&half fall=1 td=$&start > /dev/null
  meas tran returned when lowline=$&tenth rise=1 td=$&start > /dev/null
  if up < start | down < up | returned < start
    echo "column: no wordline, PRE or bitline edge in the write at $access"
    quit 1
  end
  if returned > down
    let down = returned
  end
  meas tran wal_min min v(wal) from=$&up to=$&down > /dev/null
  meas tran wal_max max v(wal) from=$&up to=$&down > /dev/null
  let deviation = abs(wal_min/supply - setting)
  if deviation > error
    let error = deviation
  end
  let deviation = abs(wal_max/supply - setting)
  if deviation > error
    let error = deviation
  end
end

echo "vwal_error = $&error"
.endc

.end
