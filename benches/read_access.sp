* ENABIS read access: write rows 5 and 10, read both, wordline rise to latched Q (typed out by scripts/make_benches.py)
.include build/macro/enabis_macro.spice

.param tclk={rng>0.5?5.2e-9:1.6e-9}
.param vsup={rng>0.5?vddl:vdd}
.param tedge=100e-12
.param rsrc=1000
.csparam period={tclk}
.csparam supply={vsup}

* supply ramp, then reset held for the first edges
VDD vdd 0 pwl(0 0 1n {rng > 0.5 ? vddl : vdd})
VSS vss 0 0
VCLK clk_src 0 pulse(0 {vsup} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLK clk_src clk 200

VRST rst_src 0 pwl(0 0 {6.75*tclk} 0 {6.75*tclk+tedge} {vsup})
RRST rst_src rst_n {rsrc}

* macro, each output loaded by a gate and its wire
XMACRO clk rst_n ce we rng a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready vdd vss enabis_macro
XLOAD0 q0 vss vss vdd vdd qb0 sky130_fd_sc_hd__inv_2
CQ0 q0 vss 5f
XLOAD1 q1 vss vss vdd vdd qb1 sky130_fd_sc_hd__inv_2
CQ1 q1 vss 5f
XLOAD2 q2 vss vss vdd vdd qb2 sky130_fd_sc_hd__inv_2
CQ2 q2 vss 5f
XLOAD3 q3 vss vss vdd vdd qb3 sky130_fd_sc_hd__inv_2
CQ3 q3 vss 5f
XLOAD4 q4 vss vss vdd vdd qb4 sky130_fd_sc_hd__inv_2
CQ4 q4 vss 5f
XLOAD5 q5 vss vss vdd vdd qb5 sky130_fd_sc_hd__inv_2
CQ5 q5 vss 5f
XLOAD6 q6 vss vss vdd vdd qb6 sky130_fd_sc_hd__inv_2
CQ6 q6 vss 5f
XLOAD7 q7 vss vss vdd vdd qb7 sky130_fd_sc_hd__inv_2
CQ7 q7 vss 5f
XLOAD8 q8 vss vss vdd vdd qb8 sky130_fd_sc_hd__inv_2
CQ8 q8 vss 5f
XLOAD9 q9 vss vss vdd vdd qb9 sky130_fd_sc_hd__inv_2
CQ9 q9 vss 5f
XLOAD10 q10 vss vss vdd vdd qb10 sky130_fd_sc_hd__inv_2
CQ10 q10 vss 5f
XLOAD11 q11 vss vss vdd vdd qb11 sky130_fd_sc_hd__inv_2
CQ11 q11 vss 5f
XLOAD12 q12 vss vss vdd vdd qb12 sky130_fd_sc_hd__inv_2
CQ12 q12 vss 5f
XLOAD13 q13 vss vss vdd vdd qb13 sky130_fd_sc_hd__inv_2
CQ13 q13 vss 5f
XLOAD14 q14 vss vss vdd vdd qb14 sky130_fd_sc_hd__inv_2
CQ14 q14 vss 5f
XLOAD15 q15 vss vss vdd vdd qb15 sky130_fd_sc_hd__inv_2
CQ15 q15 vss 5f
XLOADR ready vss vss vdd vdd readyb sky130_fd_sc_hd__inv_2

VCE ce_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {9*tclk} {1*vsup} {9*tclk+tedge} {0*vsup} {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup} {15*tclk} {1*vsup} {15*tclk+tedge} {0*vsup} {20*tclk} {0*vsup} {20*tclk+tedge} {1*vsup} {21*tclk} {1*vsup} {21*tclk+tedge} {0*vsup} {26*tclk} {0*vsup} {26*tclk+tedge} {1*vsup} {27*tclk} {1*vsup} {27*tclk+tedge} {0*vsup})
RCE ce_src ce {rsrc}
VWE we_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {20*tclk} {1*vsup} {20*tclk+tedge} {0*vsup})
RWE we_src we {rsrc}
VRNG rng_src 0 {rng > 0.5 ? vsup : 0}
RRNG rng_src rng {rsrc}
VA0 a0_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup} {20*tclk} {0*vsup} {20*tclk+tedge} {1*vsup} {26*tclk} {1*vsup} {26*tclk+tedge} {0*vsup})
RA0 a0_src a0 {rsrc}
VA1 a1_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup} {20*tclk} {1*vsup} {20*tclk+tedge} {0*vsup} {26*tclk} {0*vsup} {26*tclk+tedge} {1*vsup})
RA1 a1_src a1 {rsrc}
VA2 a2_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup} {20*tclk} {0*vsup} {20*tclk+tedge} {1*vsup} {26*tclk} {1*vsup} {26*tclk+tedge} {0*vsup})
RA2 a2_src a2 {rsrc}
VA3 a3_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup} {20*tclk} {1*vsup} {20*tclk+tedge} {0*vsup} {26*tclk} {0*vsup} {26*tclk+tedge} {1*vsup})
RA3 a3_src a3 {rsrc}
VD0 d0_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD0 d0_src d0 {rsrc}
VD1 d1_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD1 d1_src d1 {rsrc}
VD2 d2_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD2 d2_src d2 {rsrc}
VD3 d3_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD3 d3_src d3 {rsrc}
VD4 d4_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD4 d4_src d4 {rsrc}
VD5 d5_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD5 d5_src d5 {rsrc}
VD6 d6_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD6 d6_src d6 {rsrc}
VD7 d7_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD7 d7_src d7 {rsrc}
VD8 d8_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD8 d8_src d8 {rsrc}
VD9 d9_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD9 d9_src d9 {rsrc}
VD10 d10_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD10 d10_src d10 {rsrc}
VD11 d11_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD11 d11_src d11 {rsrc}
VD12 d12_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD12 d12_src d12 {rsrc}
VD13 d13_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD13 d13_src d13 {rsrc}
VD14 d14_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD14 d14_src d14 {rsrc}
VD15 d15_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD15 d15_src d15 {rsrc}
.save v(xmacro.wl5) v(xmacro.wl10) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.option klu
.tran 100p {34*tclk} 0 {rng > 0.5 ? 2.5e-10 : 1e-10}
.control
run
let access = 0
let half = supply/2
let t = 20*period
meas tran t5_0 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q0) val=$&half rise=1 td=$&t
if t5_0 > access
  let access = t5_0
end
let t = 20*period
meas tran t5_1 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q1) val=$&half rise=1 td=$&t
if t5_1 > access
  let access = t5_1
end
let t = 20*period
meas tran t5_2 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q2) val=$&half rise=1 td=$&t
if t5_2 > access
  let access = t5_2
end
let t = 20*period
meas tran t5_3 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q3) val=$&half rise=1 td=$&t
if t5_3 > access
  let access = t5_3
end
let t = 20*period
meas tran t5_4 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q4) val=$&half rise=1 td=$&t
if t5_4 > access
  let access = t5_4
end
let t = 20*period
meas tran t5_5 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q5) val=$&half rise=1 td=$&t
if t5_5 > access
  let access = t5_5
end
let t = 20*period
meas tran t5_6 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q6) val=$&half rise=1 td=$&t
if t5_6 > access
  let access = t5_6
end
let t = 20*period
meas tran t5_7 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q7) val=$&half rise=1 td=$&t
if t5_7 > access
  let access = t5_7
end
let t = 20*period
meas tran t5_8 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q8) val=$&half rise=1 td=$&t
if t5_8 > access
  let access = t5_8
end
let t = 20*period
meas tran t5_9 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q9) val=$&half rise=1 td=$&t
if t5_9 > access
  let access = t5_9
end
let t = 20*period
meas tran t5_10 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q10) val=$&half rise=1 td=$&t
if t5_10 > access
  let access = t5_10
end
let t = 20*period
meas tran t5_11 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q11) val=$&half rise=1 td=$&t
if t5_11 > access
  let access = t5_11
end
let t = 20*period
meas tran t5_12 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q12) val=$&half rise=1 td=$&t
if t5_12 > access
  let access = t5_12
end
let t = 20*period
meas tran t5_13 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q13) val=$&half rise=1 td=$&t
if t5_13 > access
  let access = t5_13
end
let t = 20*period
meas tran t5_14 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q14) val=$&half rise=1 td=$&t
if t5_14 > access
  let access = t5_14
end
let t = 20*period
meas tran t5_15 trig v(xmacro.wl5) val=$&half rise=1 td=$&t targ v(q15) val=$&half rise=1 td=$&t
if t5_15 > access
  let access = t5_15
end
let t = 26*period
meas tran t10_0 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q0) val=$&half fall=1 td=$&t
if t10_0 > access
  let access = t10_0
end
let t = 26*period
meas tran t10_1 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q1) val=$&half fall=1 td=$&t
if t10_1 > access
  let access = t10_1
end
let t = 26*period
meas tran t10_2 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q2) val=$&half fall=1 td=$&t
if t10_2 > access
  let access = t10_2
end
let t = 26*period
meas tran t10_3 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q3) val=$&half fall=1 td=$&t
if t10_3 > access
  let access = t10_3
end
let t = 26*period
meas tran t10_4 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q4) val=$&half fall=1 td=$&t
if t10_4 > access
  let access = t10_4
end
let t = 26*period
meas tran t10_5 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q5) val=$&half fall=1 td=$&t
if t10_5 > access
  let access = t10_5
end
let t = 26*period
meas tran t10_6 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q6) val=$&half fall=1 td=$&t
if t10_6 > access
  let access = t10_6
end
let t = 26*period
meas tran t10_7 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q7) val=$&half fall=1 td=$&t
if t10_7 > access
  let access = t10_7
end
let t = 26*period
meas tran t10_8 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q8) val=$&half fall=1 td=$&t
if t10_8 > access
  let access = t10_8
end
let t = 26*period
meas tran t10_9 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q9) val=$&half fall=1 td=$&t
if t10_9 > access
  let access = t10_9
end
let t = 26*period
meas tran t10_10 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q10) val=$&half fall=1 td=$&t
if t10_10 > access
  let access = t10_10
end
let t = 26*period
meas tran t10_11 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q11) val=$&half fall=1 td=$&t
if t10_11 > access
  let access = t10_11
end
let t = 26*period
meas tran t10_12 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q12) val=$&half fall=1 td=$&t
if t10_12 > access
  let access = t10_12
end
let t = 26*period
meas tran t10_13 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q13) val=$&half fall=1 td=$&t
if t10_13 > access
  let access = t10_13
end
let t = 26*period
meas tran t10_14 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q14) val=$&half fall=1 td=$&t
if t10_14 > access
  let access = t10_14
end
let t = 26*period
meas tran t10_15 trig v(xmacro.wl10) val=$&half rise=1 td=$&t targ v(q15) val=$&half fall=1 td=$&t
if t10_15 > access
  let access = t10_15
end
let access_ns = access*1e9
echo "access = $&access_ns"
.endc
.end
