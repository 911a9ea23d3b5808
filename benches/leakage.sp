* ENABIS standby leakage: idle macro after two writes, clock stopped (typed out by scripts/make_benches.py)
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
* the clock stops low after the last write
VCLK clk_src 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+tedge} {vsup} {1*tclk} {vsup} {1*tclk+tedge} 0 {1.5*tclk} 0 {1.5*tclk+tedge} {vsup} {2*tclk} {vsup} {2*tclk+tedge} 0 {2.5*tclk} 0 {2.5*tclk+tedge} {vsup} {3*tclk} {vsup} {3*tclk+tedge} 0 {3.5*tclk} 0 {3.5*tclk+tedge} {vsup} {4*tclk} {vsup} {4*tclk+tedge} 0 {4.5*tclk} 0 {4.5*tclk+tedge} {vsup} {5*tclk} {vsup} {5*tclk+tedge} 0 {5.5*tclk} 0 {5.5*tclk+tedge} {vsup} {6*tclk} {vsup} {6*tclk+tedge} 0 {6.5*tclk} 0 {6.5*tclk+tedge} {vsup} {7*tclk} {vsup} {7*tclk+tedge} 0 {7.5*tclk} 0 {7.5*tclk+tedge} {vsup} {8*tclk} {vsup} {8*tclk+tedge} 0 {8.5*tclk} 0 {8.5*tclk+tedge} {vsup} {9*tclk} {vsup} {9*tclk+tedge} 0 {9.5*tclk} 0 {9.5*tclk+tedge} {vsup} {10*tclk} {vsup} {10*tclk+tedge} 0 {10.5*tclk} 0 {10.5*tclk+tedge} {vsup} {11*tclk} {vsup} {11*tclk+tedge} 0 {11.5*tclk} 0 {11.5*tclk+tedge} {vsup} {12*tclk} {vsup} {12*tclk+tedge} 0 {12.5*tclk} 0 {12.5*tclk+tedge} {vsup} {13*tclk} {vsup} {13*tclk+tedge} 0 {13.5*tclk} 0 {13.5*tclk+tedge} {vsup} {14*tclk} {vsup} {14*tclk+tedge} 0 {14.5*tclk} 0 {14.5*tclk+tedge} {vsup} {15*tclk} {vsup} {15*tclk+tedge} 0 {15.5*tclk} 0 {15.5*tclk+tedge} {vsup} {16*tclk} {vsup} {16*tclk+tedge} 0 {16.5*tclk} 0 {16.5*tclk+tedge} {vsup} {17*tclk} {vsup} {17*tclk+tedge} 0 {17.5*tclk} 0 {17.5*tclk+tedge} {vsup} {18*tclk} {vsup} {18*tclk+tedge} 0 {18.5*tclk} 0 {18.5*tclk+tedge} {vsup} {19*tclk} {vsup} {19*tclk+tedge} 0 {19.5*tclk} 0 {19.5*tclk+tedge} {vsup} {20*tclk} {vsup} {20*tclk+tedge} 0 {20.5*tclk} 0 {20.5*tclk+tedge} {vsup} {21*tclk} {vsup} {21*tclk+tedge} 0 {21.5*tclk} 0 {21.5*tclk+tedge} {vsup} {22*tclk} {vsup} {22*tclk+tedge} 0)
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

VCE ce_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {9*tclk} {1*vsup} {9*tclk+tedge} {0*vsup} {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup} {15*tclk} {1*vsup} {15*tclk+tedge} {0*vsup})
RCE ce_src ce {rsrc}
VWE we_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup})
RWE we_src we {rsrc}
VRNG rng_src 0 {rng > 0.5 ? vsup : 0}
RRNG rng_src rng {rsrc}
VA0 a0_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RA0 a0_src a0 {rsrc}
VA1 a1_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RA1 a1_src a1 {rsrc}
VA2 a2_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RA2 a2_src a2 {rsrc}
VA3 a3_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RA3 a3_src a3 {rsrc}
VD0 d0_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RD0 d0_src d0 {rsrc}
VD1 d1_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD1 d1_src d1 {rsrc}
VD2 d2_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RD2 d2_src d2 {rsrc}
VD3 d3_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD3 d3_src d3 {rsrc}
VD4 d4_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RD4 d4_src d4 {rsrc}
VD5 d5_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD5 d5_src d5 {rsrc}
VD6 d6_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RD6 d6_src d6 {rsrc}
VD7 d7_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD7 d7_src d7 {rsrc}
VD8 d8_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RD8 d8_src d8 {rsrc}
VD9 d9_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD9 d9_src d9 {rsrc}
VD10 d10_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RD10 d10_src d10 {rsrc}
VD11 d11_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD11 d11_src d11 {rsrc}
VD12 d12_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RD12 d12_src d12 {rsrc}
VD13 d13_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD13 d13_src d13 {rsrc}
VD14 d14_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RD14 d14_src d14 {rsrc}
VD15 d15_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RD15 d15_src d15 {rsrc}
.save i(vdd)

.option klu
.tran 100p {62*tclk} 0 {rng > 0.5 ? 2.5e-10 : 1e-10}
.control
run
let t1 = 47*period
let t2 = 62*period
meas tran i_idle avg i(vdd) from=$&t1 to=$&t2
let leakage_per_bit = -i_idle/256*1e9
echo "leakage_per_bit = $&leakage_per_bit"
.endc
.end
