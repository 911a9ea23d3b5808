* ENABIS model blocks: bitline and wordline capacitance of the drawn column, WAL of its supplier

.param vsup={rng > 0.5 ? vddl : vdd}
.param tclk={rng > 0.5 ? 5.2e-9 : 1.6e-9}
.param tedge=100e-12
.param rsrc=1000

* capacitance windows, once the cells have settled from their first write: each line is ramped by the
* swing and back through 100 ohm
.param swing=0.2
.param ramp=0.5e-9
.param t_bitline=80e-9
.param t_column_bl=83e-9
.param t_column_blb=86e-9
.param t_wordline=89e-9

* supplier pulses at three supplies of the range, three pulses each: PRE alone, PRE and BOOST with
* RNG low, PRE and BOOST with RNG high. A pulse is four phases in N and three in L, so WAL is back
* at ground before the next one, and a supply step is given two phases in N and one in L. The first
* pulse waits about 50 ns for the cells of the column to settle from the supply ramp, because a cell
* still moving pulls WAL through its conducting PMOS (at ss, 0 C they flip near 18 ns).
.param s1={rng > 0.5 ? 1.30 : 1.62}
.param s2={rng > 0.5 ? 1.40 : 1.80}
.param s3={rng > 0.5 ? 1.50 : 1.98}
.param pp={rng > 0.5 ? 3 : 4}
.param settle={rng > 0.5 ? 10 : 30}
.param gap={rng > 0.5 ? 1 : 2}
.param b1={settle*tclk}
.param b2={(settle+pp)*tclk}
.param b3={(settle+2*pp)*tclk}
.param r2={(settle+3*pp)*tclk}
.param b4={(settle+gap+3*pp)*tclk}
.param b5={(settle+gap+4*pp)*tclk}
.param b6={(settle+gap+5*pp)*tclk}
.param r3={(settle+gap+6*pp)*tclk}
.param b7={(settle+2*gap+6*pp)*tclk}
.param b8={(settle+2*gap+7*pp)*tclk}
.param b9={(settle+2*gap+8*pp)*tclk}
.param tstop={(settle+2*gap+9*pp)*tclk}

.csparam supply={rng > 0.5 ? vddl : vdd}
.csparam period={tclk}
.csparam edge={tedge}
.csparam t_bitline={t_bitline}
.csparam t_column_bl={t_column_bl}
.csparam t_column_blb={t_column_blb}
.csparam t_wordline={t_wordline}
.csparam b1={b1}
.csparam b2={b2}
.csparam b3={b3}
.csparam b4={b4}
.csparam b5={b5}
.csparam b6={b6}
.csparam b7={b7}
.csparam b8={b8}
.csparam b9={b9}

* Every cell is written once at the start, as a write of the macro: precharge released and the low
* bitline driven from 1, PRE and BOOST from 2, the wordlines up from 3 to 6, the rest down at 5 (in
* periods). At ss, 0 C in L a cell left to itself from the supply ramp sits near its metastable point
* for more than 100 ns and pulls WAL and the wordline charge as it resolves.
.param w0={1*tclk}
.param w1={2*tclk}
.param w2={3*tclk}
.param w4={5*tclk}
.param w5={6*tclk}

* capacitance columns, on their own supply at this corner's level
VDDC vddc 0 pwl(0 0 1n {rng > 0.5 ? vddl : vdd})
VBLA bla_src 0 pwl(0 0 1n {vsup} {t_bitline} {vsup} {t_bitline+ramp} {(1-swing)*vsup}
+ {t_bitline+1.5n} {(1-swing)*vsup} {t_bitline+1.5n+ramp} {vsup})
RBLA bla_src bla 100
VBLBA blba_src 0 pwl(0 0 1n {vsup} {w0} {vsup} {w0+tedge} 0 {w4} 0 {w4+tedge} {vsup})
RBLBA blba_src blba 100
VBLB blb_src 0 pwl(0 0 1n {vsup} {t_column_bl} {vsup} {t_column_bl+ramp} {(1-swing)*vsup}
+ {t_column_bl+1.5n} {(1-swing)*vsup} {t_column_bl+1.5n+ramp} {vsup})
RBLB blb_src blb 100
VBLBB blbb_src 0 pwl(0 0 1n {vsup} {w0} {vsup} {w0+tedge} 0 {w4} 0 {w4+tedge} {vsup}
+ {t_column_blb} {vsup} {t_column_blb+ramp} {(1-swing)*vsup}
+ {t_column_blb+1.5n} {(1-swing)*vsup} {t_column_blb+1.5n+ramp} {vsup})
RBLBB blbb_src blbb 100
VWLB wlb_src 0 pwl(0 0 {w2} 0 {w2+tedge} {vsup} {w5} {vsup} {w5+tedge} 0
+ {t_wordline} 0 {t_wordline+ramp} {vsup} {t_wordline+1.5n} {vsup} {t_wordline+1.5n+ramp} 0)
RWLB wlb_src wl5b 100
VWLC wlc_src 0 pwl(0 0 {w2} 0 {w2+tedge} {vsup} {w5} {vsup} {w5+tedge} 0)
RWLC wlc_src wlc_in {rsrc}
XBWLC wlc_in 0 0 vddc vddc wlc sky130_fd_sc_hd__buf_4

* column A carries the precharge (released), the write driver (off) and the sense amplifier (SAE low)
XCOLA bla blba wlc wlc wlc wlc wlc wlc wlc wlc wlc wlc wlc wlc wlc wlc wlc wlc 0 0 0 0 vddc 0 enabis_column
XPCHA vddc bla blba vddc 0 enabis_precharge
XWDA 0 0 bla blba vddc 0 enabis_write_driver
XSAA 0 vddc bla blba qa vddc 0 enabis_sense_amp

* column B alone
XCOLB blb blbb wlc wlc wlc wlc wlc wl5b wlc wlc wlc wlc wlc wlc wlc wlc wlc wlc 0 0 0 0 vddc 0 enabis_column

* supplier column, its supply stepped through the three levels
VDD vdd 0 pwl(0 0 1n {s1} {r2} {s1} {r2+1n} {s2} {r3} {s2} {r3+1n} {s3})
VPRE pre_src 0 pwl(0 0
+ {w1} 0 {w1+tedge} {s1} {w4} {s1} {w4+tedge} 0
+ {b1} 0 {b1+tedge} {s1} {b1+2*tclk} {s1} {b1+2*tclk+tedge} 0
+ {b2} 0 {b2+tedge} {s1} {b2+2*tclk} {s1} {b2+2*tclk+tedge} 0
+ {b3} 0 {b3+tedge} {s1} {b3+2*tclk} {s1} {b3+2*tclk+tedge} 0
+ {b4} 0 {b4+tedge} {s2} {b4+2*tclk} {s2} {b4+2*tclk+tedge} 0
+ {b5} 0 {b5+tedge} {s2} {b5+2*tclk} {s2} {b5+2*tclk+tedge} 0
+ {b6} 0 {b6+tedge} {s2} {b6+2*tclk} {s2} {b6+2*tclk+tedge} 0
+ {b7} 0 {b7+tedge} {s3} {b7+2*tclk} {s3} {b7+2*tclk+tedge} 0
+ {b8} 0 {b8+tedge} {s3} {b8+2*tclk} {s3} {b8+2*tclk+tedge} 0
+ {b9} 0 {b9+tedge} {s3} {b9+2*tclk} {s3} {b9+2*tclk+tedge} 0)
RPRE pre_src pre_in {rsrc}
VBOOST boost_src 0 pwl(0 0
+ {w1} 0 {w1+tedge} {s1} {w4} {s1} {w4+tedge} 0
+ {b2} 0 {b2+tedge} {s1} {b2+2*tclk} {s1} {b2+2*tclk+tedge} 0
+ {b3} 0 {b3+tedge} {s1} {b3+2*tclk} {s1} {b3+2*tclk+tedge} 0
+ {b5} 0 {b5+tedge} {s2} {b5+2*tclk} {s2} {b5+2*tclk+tedge} 0
+ {b6} 0 {b6+tedge} {s2} {b6+2*tclk} {s2} {b6+2*tclk+tedge} 0
+ {b8} 0 {b8+tedge} {s3} {b8+2*tclk} {s3} {b8+2*tclk+tedge} 0
+ {b9} 0 {b9+tedge} {s3} {b9+2*tclk} {s3} {b9+2*tclk+tedge} 0)
RBOOST boost_src boost_in {rsrc}
VRNG rng_src 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+tedge} {rng > 0.5 ? s1 : 0} {w5} {rng > 0.5 ? s1 : 0}
+ {w5+tedge} 0
+ {b3-tclk} 0 {b3-tclk+tedge} {s1} {b3+2.5*tclk} {s1} {b3+2.5*tclk+tedge} 0
+ {b6-tclk} 0 {b6-tclk+tedge} {s2} {b6+2.5*tclk} {s2} {b6+2.5*tclk+tedge} 0
+ {b9-tclk} 0 {b9-tclk+tedge} {s3} {b9+2.5*tclk} {s3} {b9+2.5*tclk+tedge} 0)
RRNG rng_src rng_in {rsrc}
VPCH pch_src 0 pwl(0 0 {w0} 0 {w0+tedge} {s1} {w4} {s1} {w4+tedge} 0)
RPCH pch_src pch_in {rsrc}
VWDE wde_src 0 pwl(0 0 {w0} 0 {w0+tedge} {s1} {w4} {s1} {w4+tedge} 0)
RWDE wde_src wde_in {rsrc}
VWLS wls_src 0 pwl(0 0 {w2} 0 {w2+tedge} {s1} {w5} {s1} {w5+tedge} 0)
RWLS wls_src wls_in {rsrc}

* PCH_N, PRE, BOOST and RNG on buf_4 and WDE on buf_2, as the sequencer drives them
XBPRE pre_in 0 0 vdd vdd pre sky130_fd_sc_hd__buf_4
XBBOOST boost_in 0 0 vdd vdd boost sky130_fd_sc_hd__buf_4
XBRNG rng_in 0 0 vdd vdd rng_q sky130_fd_sc_hd__buf_4
XBPCH pch_in 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_4
XBWDE wde_in 0 0 vdd vdd wde sky130_fd_sc_hd__buf_2
XBWLS wls_in 0 0 vdd vdd wls sky130_fd_sc_hd__buf_4

* the other 15 columns on PRE and BOOST, as in the column bench: 40 fF of wire plus their gates
CPRE pre 0 85f
CBOOST boost 0 140f

* bitlines held at the supply by the precharge after the first write, every wordline low
XCOLS bls blbs wls wls wls wls wls wls wls wls wls wls wls wls wls wls wls wls wal pre boost rng_q vdd 0
+ enabis_column
XPCHS pch_n bls blbs vdd 0 enabis_precharge
XWDS wde 0 bls blbs vdd 0 enabis_write_driver

.save i(vbla) i(vblb) i(vblbb) i(vwlb) v(bla) v(blb) v(blbb) v(wl5b) v(wal) v(pre) v(vdd)
.tran 20p {tstop} 0 {rng > 0.5 ? 2.5e-10 : 1e-10}

.control
run
echo "supply = $&supply"

* capacitance: the charge of the return ramp less that of the outward ramp, over the swing
* Taking the difference cancels the leakage of the line, which flows the same way in both.
set lines = ( bitline column_bl column_blb wordline )
set sources = ( vbla vblb vblbb vwlb )
set nodes = ( bla blb blbb wl5b )
foreach index 1 2 3 4
  set line = $lines[$index]
  set source = $sources[$index]
  set node = $nodes[$index]
  let t0 = t_$line - 0.25e-9
  let t1 = t0 + 1.5e-9
  let t2 = t1 + 1.5e-9
  let q_out = 1
  let q_back = 1
  let v0 = -100
  let v1 = -100
  let v2 = -100
  meas tran q_out integ i($source) from=$&t0 to=$&t1 > /dev/null
  meas tran q_back integ i($source) from=$&t1 to=$&t2 > /dev/null
  meas tran v0 find v($node) at=$&t0 > /dev/null
  meas tran v1 find v($node) at=$&t1 > /dev/null
  meas tran v2 find v($node) at=$&t2 > /dev/null
  let step = (v2 - v1) - (v1 - v0)
  if abs(q_out) > 1e-12 | abs(q_back) > 1e-12 | v0 < -10 | v1 < -10 | v2 < -10 | abs(step) < 0.1
    echo "column: no charge or swing on $node"
    quit 1
  end
  let capacitance = -(q_back - q_out) / step * 1e15
  echo "c_$line = $&capacitance"
end

* WAL one phase after PRE's own rise, where a write's wordline rises after the next edge
* The wordline follows its edge through the sequencer and the decoder, and PRE its edge through
* the sequencer and buf_4, so the sample is taken from PRE's 50 % point rather than from its source.
* WAL must also be back at ground before each pulse, or the pulse starts from the last one's charge.
set names = ( wal_inj_0 wal_n_0 wal_l_0 wal_inj_1 wal_n_1 wal_l_1 wal_inj_2 wal_n_2 wal_l_2 )
set supplies = ( wal_supply_0 - - wal_supply_1 - - wal_supply_2 - - )
foreach pulse 1 2 3 4 5 6 7 8 9
  let start = b$pulse - edge
  let before = 1
  let held = -1
  meas tran before find v(wal) at=$&start > /dev/null
  meas tran held find v(vdd) at=$&start > /dev/null
  if abs(before) > 0.002 | held < 1
    echo "column: WAL at $&before V or the supply at $&held V before pulse $pulse"
    quit 1
  end
  let half = held / 2
  let pre_up = -1
  meas tran pre_up when v(pre)=$&half rise=1 td=$&start > /dev/null
  if pre_up < start | pre_up > start + period
    echo "column: no PRE edge in pulse $pulse"
    quit 1
  end
  let sample = pre_up + period
  let level = 1
  meas tran level find v(wal) at=$&sample > /dev/null
  if level > 0.5
    echo "column: no WAL level in pulse $pulse"
    quit 1
  end
  if $pulse = 1 | $pulse = 4 | $pulse = 7
    set name = $supplies[$pulse]
    echo "$name = $&held"
  end
  set name = $names[$pulse]
  echo "$name = $&level"
end
.endc

.end
