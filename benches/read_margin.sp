* ENABIS read margin: column reads of 0 and 1 at rows 0 and 15 with real drivers

.param tclk={rng>0.5?5.2e-9:1.6e-9}
.param vsup={rng>0.5?vddl:vdd}
.param early={rng>0.5?1:0}
.param tedge=100e-12
.csparam period={tclk}
.csparam lrange={early}

* supply ramp, precharge on and the sense latch in reset
VDD vdd 0 pwl(0 0 1n {rng > 0.5 ? vddl : vdd})
VSS vss 0 0

* Accesses start at edges 4, 10, 16, 22, 28, 34, 40 and 46: write row 0 with D = 1, write row 15
* with D = 0, read row 0, read row 15, write row 0 with D = 0, write row 15 with D = 1, read
* row 15, read row 0. The reads alternate their expected value, so a read that never resolves
* leaves the wrong Q behind. In L a read moves every event one phase earlier, set by early.
VRST_N rst_n_src 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vsup})
VADDR addr_src 0 pwl(0 0
+ {10*tclk} 0 {10*tclk+tedge} {vsup} {16*tclk} {vsup} {16*tclk+tedge} 0
+ {22*tclk} 0 {22*tclk+tedge} {vsup} {28*tclk} {vsup} {28*tclk+tedge} 0
+ {34*tclk} 0 {34*tclk+tedge} {vsup} {46*tclk} {vsup} {46*tclk+tedge} 0)
VD d_src 0 pwl(0 0 {4*tclk} 0 {4*tclk+tedge} {vsup} {10*tclk} {vsup} {10*tclk+tedge} 0
+ {34*tclk} 0 {34*tclk+tedge} {vsup})
VPCH_N pch_n_src 0 pwl(0 0
+ {4*tclk} 0 {4*tclk+tedge} {vsup} {8*tclk} {vsup} {8*tclk+tedge} 0
+ {10*tclk} 0 {10*tclk+tedge} {vsup} {14*tclk} {vsup} {14*tclk+tedge} 0
+ {(18-early)*tclk} 0 {(18-early)*tclk+tedge} {vsup} {21*tclk} {vsup} {21*tclk+tedge} 0
+ {(24-early)*tclk} 0 {(24-early)*tclk+tedge} {vsup} {27*tclk} {vsup} {27*tclk+tedge} 0
+ {28*tclk} 0 {28*tclk+tedge} {vsup} {32*tclk} {vsup} {32*tclk+tedge} 0
+ {34*tclk} 0 {34*tclk+tedge} {vsup} {38*tclk} {vsup} {38*tclk+tedge} 0
+ {(42-early)*tclk} 0 {(42-early)*tclk+tedge} {vsup} {45*tclk} {vsup} {45*tclk+tedge} 0
+ {(48-early)*tclk} 0 {(48-early)*tclk+tedge} {vsup} {51*tclk} {vsup} {51*tclk+tedge} 0)
VWDE wde_src 0 pwl(0 0
+ {4*tclk} 0 {4*tclk+tedge} {vsup} {8*tclk} {vsup} {8*tclk+tedge} 0
+ {10*tclk} 0 {10*tclk+tedge} {vsup} {14*tclk} {vsup} {14*tclk+tedge} 0
+ {28*tclk} 0 {28*tclk+tedge} {vsup} {32*tclk} {vsup} {32*tclk+tedge} 0
+ {34*tclk} 0 {34*tclk+tedge} {vsup} {38*tclk} {vsup} {38*tclk+tedge} 0)
VPRE pre_src 0 pwl(0 0
+ {5*tclk} 0 {5*tclk+tedge} {vsup} {8*tclk} {vsup} {8*tclk+tedge} 0
+ {11*tclk} 0 {11*tclk+tedge} {vsup} {14*tclk} {vsup} {14*tclk+tedge} 0
+ {29*tclk} 0 {29*tclk+tedge} {vsup} {32*tclk} {vsup} {32*tclk+tedge} 0
+ {35*tclk} 0 {35*tclk+tedge} {vsup} {38*tclk} {vsup} {38*tclk+tedge} 0)
VWLE wle_src 0 pwl(0 0
+ {6*tclk} 0 {6*tclk+tedge} {vsup} {9*tclk} {vsup} {9*tclk+tedge} 0
+ {12*tclk} 0 {12*tclk+tedge} {vsup} {15*tclk} {vsup} {15*tclk+tedge} 0
+ {(18-early)*tclk} 0 {(18-early)*tclk+tedge} {vsup} {(20-early)*tclk} {vsup} {(20-early)*tclk+tedge} 0
+ {(24-early)*tclk} 0 {(24-early)*tclk+tedge} {vsup} {(26-early)*tclk} {vsup} {(26-early)*tclk+tedge} 0
+ {30*tclk} 0 {30*tclk+tedge} {vsup} {33*tclk} {vsup} {33*tclk+tedge} 0
+ {36*tclk} 0 {36*tclk+tedge} {vsup} {39*tclk} {vsup} {39*tclk+tedge} 0
+ {(42-early)*tclk} 0 {(42-early)*tclk+tedge} {vsup} {(44-early)*tclk} {vsup} {(44-early)*tclk+tedge} 0
+ {(48-early)*tclk} 0 {(48-early)*tclk+tedge} {vsup} {(50-early)*tclk} {vsup} {(50-early)*tclk+tedge} 0)
VSAE sae_src 0 pwl(0 0
+ {(19-early)*tclk} 0 {(19-early)*tclk+tedge} {vsup} {(21-early)*tclk} {vsup} {(21-early)*tclk+tedge} 0
+ {(25-early)*tclk} 0 {(25-early)*tclk+tedge} {vsup} {(27-early)*tclk} {vsup} {(27-early)*tclk+tedge} 0
+ {(43-early)*tclk} 0 {(43-early)*tclk+tedge} {vsup} {(45-early)*tclk} {vsup} {(45-early)*tclk+tedge} 0
+ {(49-early)*tclk} 0 {(49-early)*tclk+tedge} {vsup} {(51-early)*tclk} {vsup} {(51-early)*tclk+tedge} 0)
VRNG rng_src 0 pwl(0 0 1n {rng > 0.5 ? vddl : 0})

* kit buffers standing in for the sequencer outputs, WDE on buf_2 and SAE on buf_12 as there
XBRST_N rst_n_src vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
XBA0 addr_src vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
XBA1 addr_src vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
XBA2 addr_src vss vss vdd vdd a2 sky130_fd_sc_hd__buf_2
XBA3 addr_src vss vss vdd vdd a3 sky130_fd_sc_hd__buf_2
XBD d_src vss vss vdd vdd d sky130_fd_sc_hd__buf_2
XBPCH_N pch_n_src vss vss vdd vdd pch_n sky130_fd_sc_hd__buf_4
XBWDE wde_src vss vss vdd vdd wde sky130_fd_sc_hd__buf_2
XBPRE pre_src vss vss vdd vdd pre sky130_fd_sc_hd__buf_4
XBBOOST pre_src vss vss vdd vdd boost sky130_fd_sc_hd__buf_4
XBWLE wle_src vss vss vdd vdd wle sky130_fd_sc_hd__buf_4
XBSAE sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_12
XBRNG rng_src vss vss vdd vdd rng_q sky130_fd_sc_hd__buf_2

* the other 15 columns on the shared lines, estimated from their gate loads plus 60 um of met1
* at 0.2 fF/um: PCH_N 1 fF, WDE 4 fF and SAE 6 fF a column, wordlines 1.34 fF a cell
CPCH_N pch_n vss 27f
CWDE wde vss 72f
CSAE sae vss 102f
CWL0 wl0 vss 20f
CWL15 wl15 vss 20f

* decoder, column and its periphery
XDEC a0 a1 a2 a3 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss enabis_decoder
XCOL bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wal pre boost rng_q vdd vss enabis_column
XPCH pch_n bl blb vdd vss enabis_precharge
XWD wde d bl blb vdd vss enabis_write_driver
XSA sae rst_n bl blb q vdd vss enabis_sense_amp
XQLOAD q vss vss vdd vdd q_n sky130_fd_sc_hd__inv_2

.save v(bl) v(blb) v(sae) v(q) v(vdd) v(xcol.xcell0.dn) v(xcol.xcell15.dn)
.tran 50p {53*tclk}

.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
let right = 0
let smallest = 10

* Each read is judged by its split at the SAE edge, signed so that a split of the wrong
* polarity counts as negative, and by Q at the end of the access.
foreach start 16 22 40 46
  if $start = 16 | $start = 40
    let expect = 1
  else
    let expect = 0
  end
  let from = ($start + 2) * period
  meas tran edge when v(sae)=$&half rise=1 td=$&from > /dev/null
  meas tran bl_at find v(bl) at=$&edge > /dev/null
  meas tran blb_at find v(blb) at=$&edge > /dev/null
  let split = bl_at - blb_at
  if expect lt 0.5
    let split = -split
  end
  if split lt smallest
    let smallest = split
  end
  let late = ($start + 6) * period - 50e-12
  meas tran q_at find v(q) at=$&late > /dev/null
  let high = q_at gt half
  if high = expect
    let right = right + 1
  end
end

* Each write is judged by the stored node at the end of its access, once the wordline has
* closed. Rows 0 and 15 both take a 1 over a 0, and row 0 a 0 over a 1.
let written = 0
foreach start 4 10 28 34
  if $start = 4 | $start = 34
    let expect = 1
  else
    let expect = 0
  end
  let late = ($start + 6) * period - 50e-12
  let dn_at = -1
  if $start = 4 | $start = 28
    meas tran dn_at find v(xcol.xcell0.dn) at=$&late > /dev/null
  else
    meas tran dn_at find v(xcol.xcell15.dn) at=$&late > /dev/null
  end
  * a measure that fails leaves -1, which matches neither level
  let high = dn_at gt half
  let low = (dn_at lt half) & (dn_at gt -0.5)
  if (high & expect) | (low & (expect lt 0.5))
    let written = written + 1
  end
end

let split_min = smallest * 1000
echo "reads_right = $&right"
echo "split_min = $&split_min"
echo "writes_right = $&written"
.endc

.end
