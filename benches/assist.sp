* ENABIS write assist: column writes and reads of both values, VWAL error and device stress

.param tclk={rng>0.5?5.2e-9:1.6e-9}
.param vsup={rng>0.5?vddl:vdd}
.param early={rng>0.5?1:0}
.param tedge=100e-12
.csparam period={tclk}
.csparam supply={vsup}
.csparam lrange={early}

* supply ramp with precharge on and the sense latch in reset
VDD vdd 0 pwl(0 0 1n {rng > 0.5 ? vddl : vdd})

* control sources, each through a kit buffer
* Access p0 edges: an assisted write of 0 into every row at 2, so that no cell starts from its
* metastable point, then writes at 8 (row 0, D = 1), 14 (row 15, D = 1), 32 (row 0, D = 0) and
* 38 (row 15, D = 0), reads at 20, 26, 44 and 50, standby from 56. A write returns its bitlines
* and releases WAL at p4, a phase before its wordline falls. In L every read event comes one phase
* earlier, set by early.
VRST_N rst_n_src 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vsup})
VPCH_N pch_n_src 0 pwl(0 0
+ {2*tclk} 0 {2*tclk+tedge} {vsup} {6*tclk} {vsup} {6*tclk+tedge} 0
+ {8*tclk} 0 {8*tclk+tedge} {vsup} {12*tclk} {vsup} {12*tclk+tedge} 0
+ {14*tclk} 0 {14*tclk+tedge} {vsup} {18*tclk} {vsup} {18*tclk+tedge} 0
+ {(22-early)*tclk} 0 {(22-early)*tclk+tedge} {vsup} {25*tclk} {vsup} {25*tclk+tedge} 0
+ {(28-early)*tclk} 0 {(28-early)*tclk+tedge} {vsup} {31*tclk} {vsup} {31*tclk+tedge} 0
+ {32*tclk} 0 {32*tclk+tedge} {vsup} {36*tclk} {vsup} {36*tclk+tedge} 0
+ {38*tclk} 0 {38*tclk+tedge} {vsup} {42*tclk} {vsup} {42*tclk+tedge} 0
+ {(46-early)*tclk} 0 {(46-early)*tclk+tedge} {vsup} {49*tclk} {vsup} {49*tclk+tedge} 0
+ {(52-early)*tclk} 0 {(52-early)*tclk+tedge} {vsup} {55*tclk} {vsup} {55*tclk+tedge} 0)
VWDE wde_src 0 pwl(0 0
+ {2*tclk} 0 {2*tclk+tedge} {vsup} {6*tclk} {vsup} {6*tclk+tedge} 0
+ {8*tclk} 0 {8*tclk+tedge} {vsup} {12*tclk} {vsup} {12*tclk+tedge} 0
+ {14*tclk} 0 {14*tclk+tedge} {vsup} {18*tclk} {vsup} {18*tclk+tedge} 0
+ {32*tclk} 0 {32*tclk+tedge} {vsup} {36*tclk} {vsup} {36*tclk+tedge} 0
+ {38*tclk} 0 {38*tclk+tedge} {vsup} {42*tclk} {vsup} {42*tclk+tedge} 0)
VD d_src 0 pwl(0 0
+ {8*tclk} 0 {8*tclk+tedge} {vsup} {32*tclk} {vsup} {32*tclk+tedge} 0)
VPRE pre_src 0 pwl(0 0
+ {3*tclk} 0 {3*tclk+tedge} {vsup} {6*tclk} {vsup} {6*tclk+tedge} 0
+ {9*tclk} 0 {9*tclk+tedge} {vsup} {12*tclk} {vsup} {12*tclk+tedge} 0
+ {15*tclk} 0 {15*tclk+tedge} {vsup} {18*tclk} {vsup} {18*tclk+tedge} 0
+ {33*tclk} 0 {33*tclk+tedge} {vsup} {36*tclk} {vsup} {36*tclk+tedge} 0
+ {39*tclk} 0 {39*tclk+tedge} {vsup} {42*tclk} {vsup} {42*tclk+tedge} 0)
VBOOST boost_src 0 pwl(0 0
+ {3*tclk} 0 {3*tclk+tedge} {vsup} {6*tclk} {vsup} {6*tclk+tedge} 0
+ {9*tclk} 0 {9*tclk+tedge} {vsup} {12*tclk} {vsup} {12*tclk+tedge} 0
+ {15*tclk} 0 {15*tclk+tedge} {vsup} {18*tclk} {vsup} {18*tclk+tedge} 0
+ {33*tclk} 0 {33*tclk+tedge} {vsup} {36*tclk} {vsup} {36*tclk+tedge} 0
+ {39*tclk} 0 {39*tclk+tedge} {vsup} {42*tclk} {vsup} {42*tclk+tedge} 0)
VWL0 wl0_src 0 pwl(0 0
+ {4*tclk} 0 {4*tclk+tedge} {vsup} {7*tclk} {vsup} {7*tclk+tedge} 0
+ {10*tclk} 0 {10*tclk+tedge} {vsup} {13*tclk} {vsup} {13*tclk+tedge} 0
+ {(22-early)*tclk} 0 {(22-early)*tclk+tedge} {vsup} {(24-early)*tclk} {vsup} {(24-early)*tclk+tedge} 0
+ {34*tclk} 0 {34*tclk+tedge} {vsup} {37*tclk} {vsup} {37*tclk+tedge} 0
+ {(46-early)*tclk} 0 {(46-early)*tclk+tedge} {vsup} {(48-early)*tclk} {vsup} {(48-early)*tclk+tedge} 0)
VWL15 wl15_src 0 pwl(0 0
+ {4*tclk} 0 {4*tclk+tedge} {vsup} {7*tclk} {vsup} {7*tclk+tedge} 0
+ {16*tclk} 0 {16*tclk+tedge} {vsup} {19*tclk} {vsup} {19*tclk+tedge} 0
+ {(28-early)*tclk} 0 {(28-early)*tclk+tedge} {vsup} {(30-early)*tclk} {vsup} {(30-early)*tclk+tedge} 0
+ {40*tclk} 0 {40*tclk+tedge} {vsup} {43*tclk} {vsup} {43*tclk+tedge} 0
+ {(52-early)*tclk} 0 {(52-early)*tclk+tedge} {vsup} {(54-early)*tclk} {vsup} {(54-early)*tclk+tedge} 0)
VIDLE idle_src 0 pwl(0 0 {4*tclk} 0 {4*tclk+tedge} {vsup} {7*tclk} {vsup} {7*tclk+tedge} 0)
VSAE sae_src 0 pwl(0 0
+ {(23-early)*tclk} 0 {(23-early)*tclk+tedge} {vsup} {(25-early)*tclk} {vsup} {(25-early)*tclk+tedge} 0
+ {(29-early)*tclk} 0 {(29-early)*tclk+tedge} {vsup} {(31-early)*tclk} {vsup} {(31-early)*tclk+tedge} 0
+ {(47-early)*tclk} 0 {(47-early)*tclk+tedge} {vsup} {(49-early)*tclk} {vsup} {(49-early)*tclk+tedge} 0
+ {(53-early)*tclk} 0 {(53-early)*tclk+tedge} {vsup} {(55-early)*tclk} {vsup} {(55-early)*tclk+tedge} 0)
VRNG rng_src 0 pwl(0 0 1n {rng > 0.5 ? vddl : 0})

* WDE on buf_2 and SAE on buf_12, as the sequencer drives them
XBRST_N rst_n_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_4
XBPCH_N pch_n_src 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_4
XBWDE wde_src 0 0 vdd vdd wde sky130_fd_sc_hd__buf_2
XBD d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_4
XBPRE pre_src 0 0 vdd vdd pre sky130_fd_sc_hd__buf_4
XBBOOST boost_src 0 0 vdd vdd boost sky130_fd_sc_hd__buf_4
XBRNG rng_src 0 0 vdd vdd rng_q sky130_fd_sc_hd__buf_4
XBSAE sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_12
XBWL0 wl0_src 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_4
XBWL15 wl15_src 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_4
XBIDLE idle_src 0 0 vdd vdd wl_idle sky130_fd_sc_hd__buf_4

* wordline wire estimates: 200 um of met1 across 16 columns at 0.1 fF/um, plus the access
* gates of the other 15 columns at 2.5 fF each
CWL0 wl0 0 58f
CWL15 wl15 0 58f

* the other 15 columns on the control lines, as in the macro: 40 fF of wire plus their gates
* (PCH_N 1.6 fF, WDE 6.7 fF, SAE 9.5 fF, PRE 3.0 fF and BOOST 6.7 fF a column). An unloaded
* buffer overshoots VDD by 70 mV at ff, which lands on the level shifter pull-up gate.
CPCH_N pch_n 0 64f
CWDE wde 0 140f
CSAE sae 0 183f
CPRE pre 0 85f
CBOOST boost 0 140f

* column with its periphery
XCOL bl blb wl0 wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl15 wal pre boost rng_q vdd 0 enabis_column
XPCH pch_n bl blb vdd 0 enabis_precharge
XWD wde d bl blb vdd 0 enabis_write_driver
XSA sae rst_n bl blb q vdd 0 enabis_sense_amp
XLOADQ q 0 0 vdd vdd qb sky130_fd_sc_hd__inv_2
CQ q 0 5f

* Every node is a terminal of some column device, and scripts/stress.py reads them all from
* stress.raw.
.save allv
.tran 20p {60*tclk}

.control
run
write stress.raw

* writes landed, reads right
let ok = 1
let half = supply/2
let gap = v(xcol.xcell0.dn) - v(xcol.xcell0.dnb)
meas tran row0_init find gap at=$&period*8 > /dev/null
meas tran row0_first find gap at=$&period*20 > /dev/null
meas tran row0_second find gap at=$&period*44 > /dev/null
let gap = v(xcol.xcell15.dn) - v(xcol.xcell15.dnb)
meas tran row15_init find gap at=$&period*8 > /dev/null
meas tran row15_first find gap at=$&period*26 > /dev/null
meas tran row15_second find gap at=$&period*50 > /dev/null
let gap = v(xcol.xcell7.dn) - v(xcol.xcell7.dnb)
meas tran row7_init find gap at=$&period*8 > /dev/null
if row0_init > -half | row15_init > -half | row7_init > -half
  echo "assist: the initial write of 0 did not land"
  let ok = 0
end
if row0_first < half | row15_first < half | row0_second > -half | row15_second > -half
  echo "assist: a write did not land"
  let ok = 0
end
meas tran q_row0_first find v(q) at=$&period*26-50e-12 > /dev/null
meas tran q_row15_first find v(q) at=$&period*32-50e-12 > /dev/null
meas tran q_row0_second find v(q) at=$&period*50-50e-12 > /dev/null
meas tran q_row15_second find v(q) at=$&period*56-50e-12 > /dev/null
if q_row0_first < half | q_row15_first < half | q_row0_second > half | q_row15_second > half
  echo "assist: a read gave the wrong value"
  let ok = 0
end
if ok < 0.5
  quit 1
end

* VWAL from the written wordline's rise to the end of the write, four writes
* WAL is released a phase before the wordline falls, and WDE on its buf_2 falls after PRE, so the
* write ends at whichever comes later, PRE falling or the low bitline back above 10 % of VDD.
let setting = -0.10
if lrange > 0.5
  let setting = -0.30
end
let error = 0
let tenth = supply/10
let lowline = (v(bl) + v(blb) - abs(v(bl) - v(blb)))/2
* Each edge measure starts from a value that no run gives, because a failed measure keeps its old one.
foreach access 8 32 14 38
  let start = $access*period
  if $access = 14 | $access = 38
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
    echo "assist: no wordline, PRE or bitline edge in the write at $access"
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

* pulse windows and phase ends for scripts/stress.py
* A pulse runs from PRE rising to one phase after PRE falls. Every phase end is sampled 10 ps
* before its edge, and the script leaves out those inside a pulse. Counting starts with the
* first access, because the initial write of all rows at once is no operation of the macro.
echo "period $&period" > stress_times.txt
foreach access 8 14 32 38
  let start = $access*period
  let pre_up = -1
  let pre_down = -1
  meas tran pre_up when v(pre)=$&half rise=1 td=$&start > /dev/null
  meas tran pre_down when v(pre)=$&half fall=1 td=$&start > /dev/null
  if pre_up < start | pre_down < pre_up
    echo "assist: no PRE pulse in the write at $access"
    quit 1
  end
  let pulse_end = pre_down + period
  echo "pulse $&pre_up $&pulse_end" >> stress_times.txt
end
let edge = 9
while edge < 60.5
  let at = edge*period - 10e-12
  echo "sample $&at" >> stress_times.txt
  let edge = edge + 1
end

echo "vwal_error = $&error"
.endc

.end
