* ENABIS model blocks: periphery reads of rows 5 and 10 with current-source cells (typed out by scripts/make_benches.py)
.include build/macro/enabis_sequencer.spice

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

.param early={rng>0.5?1:0}
.csparam lrange={early}

VRST rst_src 0 pwl(0 0 {6.75*tclk} 0 {6.75*tclk+tedge} {vsup})
RRST rst_src rst_n {rsrc}

* sequencer and row decoder
Xsequencer clk rst_n ce we rng a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ready a_q0 a_q1 a_q2 a_q3 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 wle pch_n pre boost rng_q wde sae vdd vss enabis_sequencer
Xdecoder a_q0 a_q1 a_q2 a_q3 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss enabis_decoder
XLOADR ready vss vss vdd vdd readyb sky130_fd_sc_hd__inv_2

* control-line and data wire estimates of the macro
Cpch_n pch_n VSS 40f
Cpre pre VSS 40f
Cboost boost VSS 40f
Crng_q rng_q VSS 40f
Cwde wde VSS 40f
Csae sae VSS 40f
Crst_n rst_n VSS 40f
Cwle wle VSS 10f
Ca_q0 a_q0 VSS 10f
Ca_q1 a_q1 VSS 10f
Ca_q2 a_q2 VSS 10f
Ca_q3 a_q3 VSS 10f
Cd_q0 d_q0 VSS 5.25f
Cd_q1 d_q1 VSS 7.75f
Cd_q2 d_q2 VSS 10.25f
Cd_q3 d_q3 VSS 12.75f
Cd_q4 d_q4 VSS 15.25f
Cd_q5 d_q5 VSS 17.75f
Cd_q6 d_q6 VSS 20.25f
Cd_q7 d_q7 VSS 22.75f
Cd_q8 d_q8 VSS 25.25f
Cd_q9 d_q9 VSS 27.75f
Cd_q10 d_q10 VSS 30.25f
Cd_q11 d_q11 VSS 32.75f
Cd_q12 d_q12 VSS 35.25f
Cd_q13 d_q13 VSS 37.75f
Cd_q14 d_q14 VSS 40.25f
Cd_q15 d_q15 VSS 42.75f

* each wordline carries 16 columns' share, each bitline one column's
CWL0 wl0 vss {16*c_wordline}
CWL1 wl1 vss {16*c_wordline}
CWL2 wl2 vss {16*c_wordline}
CWL3 wl3 vss {16*c_wordline}
CWL4 wl4 vss {16*c_wordline}
CWL5 wl5 vss {16*c_wordline}
CWL6 wl6 vss {16*c_wordline}
CWL7 wl7 vss {16*c_wordline}
CWL8 wl8 vss {16*c_wordline}
CWL9 wl9 vss {16*c_wordline}
CWL10 wl10 vss {16*c_wordline}
CWL11 wl11 vss {16*c_wordline}
CWL12 wl12 vss {16*c_wordline}
CWL13 wl13 vss {16*c_wordline}
CWL14 wl14 vss {16*c_wordline}
CWL15 wl15 vss {16*c_wordline}

* column 0
Xprecharge0 pch_n bl0 blb0 vdd vss enabis_precharge
Xwrite_driver0 wde d_q0 bl0 blb0 vdd vss enabis_write_driver
Xsense_amp0 sae rst_n bl0 blb0 q0 vdd vss enabis_sense_amp
CBL0 bl0 vss {c_column_bl}
CBLB0 blb0 vss {c_column_blb}
XLOAD0 q0 vss vss vdd vdd qb0 sky130_fd_sc_hd__inv_2
CQ0 q0 vss 5f

* column 1
Xprecharge1 pch_n bl1 blb1 vdd vss enabis_precharge
Xwrite_driver1 wde d_q1 bl1 blb1 vdd vss enabis_write_driver
Xsense_amp1 sae rst_n bl1 blb1 q1 vdd vss enabis_sense_amp
CBL1 bl1 vss {c_column_bl}
CBLB1 blb1 vss {c_column_blb}
XLOAD1 q1 vss vss vdd vdd qb1 sky130_fd_sc_hd__inv_2
CQ1 q1 vss 5f

* column 2
Xprecharge2 pch_n bl2 blb2 vdd vss enabis_precharge
Xwrite_driver2 wde d_q2 bl2 blb2 vdd vss enabis_write_driver
Xsense_amp2 sae rst_n bl2 blb2 q2 vdd vss enabis_sense_amp
CBL2 bl2 vss {c_column_bl}
CBLB2 blb2 vss {c_column_blb}
XLOAD2 q2 vss vss vdd vdd qb2 sky130_fd_sc_hd__inv_2
CQ2 q2 vss 5f

* column 3
Xprecharge3 pch_n bl3 blb3 vdd vss enabis_precharge
Xwrite_driver3 wde d_q3 bl3 blb3 vdd vss enabis_write_driver
Xsense_amp3 sae rst_n bl3 blb3 q3 vdd vss enabis_sense_amp
CBL3 bl3 vss {c_column_bl}
CBLB3 blb3 vss {c_column_blb}
XLOAD3 q3 vss vss vdd vdd qb3 sky130_fd_sc_hd__inv_2
CQ3 q3 vss 5f

* column 4
Xprecharge4 pch_n bl4 blb4 vdd vss enabis_precharge
Xwrite_driver4 wde d_q4 bl4 blb4 vdd vss enabis_write_driver
Xsense_amp4 sae rst_n bl4 blb4 q4 vdd vss enabis_sense_amp
CBL4 bl4 vss {c_column_bl}
CBLB4 blb4 vss {c_column_blb}
XLOAD4 q4 vss vss vdd vdd qb4 sky130_fd_sc_hd__inv_2
CQ4 q4 vss 5f

* column 5
Xprecharge5 pch_n bl5 blb5 vdd vss enabis_precharge
Xwrite_driver5 wde d_q5 bl5 blb5 vdd vss enabis_write_driver
Xsense_amp5 sae rst_n bl5 blb5 q5 vdd vss enabis_sense_amp
CBL5 bl5 vss {c_column_bl}
CBLB5 blb5 vss {c_column_blb}
XLOAD5 q5 vss vss vdd vdd qb5 sky130_fd_sc_hd__inv_2
CQ5 q5 vss 5f

* column 6
Xprecharge6 pch_n bl6 blb6 vdd vss enabis_precharge
Xwrite_driver6 wde d_q6 bl6 blb6 vdd vss enabis_write_driver
Xsense_amp6 sae rst_n bl6 blb6 q6 vdd vss enabis_sense_amp
CBL6 bl6 vss {c_column_bl}
CBLB6 blb6 vss {c_column_blb}
XLOAD6 q6 vss vss vdd vdd qb6 sky130_fd_sc_hd__inv_2
CQ6 q6 vss 5f

* column 7
Xprecharge7 pch_n bl7 blb7 vdd vss enabis_precharge
Xwrite_driver7 wde d_q7 bl7 blb7 vdd vss enabis_write_driver
Xsense_amp7 sae rst_n bl7 blb7 q7 vdd vss enabis_sense_amp
CBL7 bl7 vss {c_column_bl}
CBLB7 blb7 vss {c_column_blb}
XLOAD7 q7 vss vss vdd vdd qb7 sky130_fd_sc_hd__inv_2
CQ7 q7 vss 5f

* column 8
Xprecharge8 pch_n bl8 blb8 vdd vss enabis_precharge
Xwrite_driver8 wde d_q8 bl8 blb8 vdd vss enabis_write_driver
Xsense_amp8 sae rst_n bl8 blb8 q8 vdd vss enabis_sense_amp
CBL8 bl8 vss {c_column_bl}
CBLB8 blb8 vss {c_column_blb}
XLOAD8 q8 vss vss vdd vdd qb8 sky130_fd_sc_hd__inv_2
CQ8 q8 vss 5f

* column 9
Xprecharge9 pch_n bl9 blb9 vdd vss enabis_precharge
Xwrite_driver9 wde d_q9 bl9 blb9 vdd vss enabis_write_driver
Xsense_amp9 sae rst_n bl9 blb9 q9 vdd vss enabis_sense_amp
CBL9 bl9 vss {c_column_bl}
CBLB9 blb9 vss {c_column_blb}
XLOAD9 q9 vss vss vdd vdd qb9 sky130_fd_sc_hd__inv_2
CQ9 q9 vss 5f

* column 10
Xprecharge10 pch_n bl10 blb10 vdd vss enabis_precharge
Xwrite_driver10 wde d_q10 bl10 blb10 vdd vss enabis_write_driver
Xsense_amp10 sae rst_n bl10 blb10 q10 vdd vss enabis_sense_amp
CBL10 bl10 vss {c_column_bl}
CBLB10 blb10 vss {c_column_blb}
XLOAD10 q10 vss vss vdd vdd qb10 sky130_fd_sc_hd__inv_2
CQ10 q10 vss 5f

* column 11
Xprecharge11 pch_n bl11 blb11 vdd vss enabis_precharge
Xwrite_driver11 wde d_q11 bl11 blb11 vdd vss enabis_write_driver
Xsense_amp11 sae rst_n bl11 blb11 q11 vdd vss enabis_sense_amp
CBL11 bl11 vss {c_column_bl}
CBLB11 blb11 vss {c_column_blb}
XLOAD11 q11 vss vss vdd vdd qb11 sky130_fd_sc_hd__inv_2
CQ11 q11 vss 5f

* column 12
Xprecharge12 pch_n bl12 blb12 vdd vss enabis_precharge
Xwrite_driver12 wde d_q12 bl12 blb12 vdd vss enabis_write_driver
Xsense_amp12 sae rst_n bl12 blb12 q12 vdd vss enabis_sense_amp
CBL12 bl12 vss {c_column_bl}
CBLB12 blb12 vss {c_column_blb}
XLOAD12 q12 vss vss vdd vdd qb12 sky130_fd_sc_hd__inv_2
CQ12 q12 vss 5f

* column 13
Xprecharge13 pch_n bl13 blb13 vdd vss enabis_precharge
Xwrite_driver13 wde d_q13 bl13 blb13 vdd vss enabis_write_driver
Xsense_amp13 sae rst_n bl13 blb13 q13 vdd vss enabis_sense_amp
CBL13 bl13 vss {c_column_bl}
CBLB13 blb13 vss {c_column_blb}
XLOAD13 q13 vss vss vdd vdd qb13 sky130_fd_sc_hd__inv_2
CQ13 q13 vss 5f

* column 14
Xprecharge14 pch_n bl14 blb14 vdd vss enabis_precharge
Xwrite_driver14 wde d_q14 bl14 blb14 vdd vss enabis_write_driver
Xsense_amp14 sae rst_n bl14 blb14 q14 vdd vss enabis_sense_amp
CBL14 bl14 vss {c_column_bl}
CBLB14 blb14 vss {c_column_blb}
XLOAD14 q14 vss vss vdd vdd qb14 sky130_fd_sc_hd__inv_2
CQ14 q14 vss 5f

* column 15
Xprecharge15 pch_n bl15 blb15 vdd vss enabis_precharge
Xwrite_driver15 wde d_q15 bl15 blb15 vdd vss enabis_write_driver
Xsense_amp15 sae rst_n bl15 blb15 q15 vdd vss enabis_sense_amp
CBL15 bl15 vss {c_column_bl}
CBLB15 blb15 vss {c_column_blb}
XLOAD15 q15 vss vss vdd vdd qb15 sky130_fd_sc_hd__inv_2
CQ15 q15 vss 5f

* cell stand-ins, splits of 3 to 300 mV at SAE
ICELL5_0 blb0 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.003*c_bitline/tclk} {(13.5-early)*tclk} {0.003*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_1 blb1 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.00407807*c_bitline/tclk} {(13.5-early)*tclk} {0.00407807*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_2 blb2 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.00554355*c_bitline/tclk} {(13.5-early)*tclk} {0.00554355*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_3 blb3 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.00753566*c_bitline/tclk} {(13.5-early)*tclk} {0.00753566*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_4 blb4 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.0102436*c_bitline/tclk} {(13.5-early)*tclk} {0.0102436*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_5 blb5 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.0139248*c_bitline/tclk} {(13.5-early)*tclk} {0.0139248*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_6 blb6 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.0189287*c_bitline/tclk} {(13.5-early)*tclk} {0.0189287*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_7 blb7 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.0257309*c_bitline/tclk} {(13.5-early)*tclk} {0.0257309*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_8 blb8 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.0349774*c_bitline/tclk} {(13.5-early)*tclk} {0.0349774*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_9 blb9 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.0475468*c_bitline/tclk} {(13.5-early)*tclk} {0.0475468*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_10 blb10 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.064633*c_bitline/tclk} {(13.5-early)*tclk} {0.064633*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_11 blb11 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.0878593*c_bitline/tclk} {(13.5-early)*tclk} {0.0878593*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_12 blb12 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.119432*c_bitline/tclk} {(13.5-early)*tclk} {0.119432*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_13 blb13 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.162351*c_bitline/tclk} {(13.5-early)*tclk} {0.162351*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_14 blb14 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.220693*c_bitline/tclk} {(13.5-early)*tclk} {0.220693*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL5_15 blb15 vss pwl(0 0 {(10.5-early)*tclk} 0 {(10.5-early)*tclk+tedge} {0.3*c_bitline/tclk} {(13.5-early)*tclk} {0.3*c_bitline/tclk} {(13.5-early)*tclk+tedge} 0)
ICELL10_0 bl0 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.003*c_bitline/tclk} {(19.5-early)*tclk} {0.003*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_1 bl1 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.00407807*c_bitline/tclk} {(19.5-early)*tclk} {0.00407807*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_2 bl2 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.00554355*c_bitline/tclk} {(19.5-early)*tclk} {0.00554355*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_3 bl3 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.00753566*c_bitline/tclk} {(19.5-early)*tclk} {0.00753566*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_4 bl4 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.0102436*c_bitline/tclk} {(19.5-early)*tclk} {0.0102436*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_5 bl5 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.0139248*c_bitline/tclk} {(19.5-early)*tclk} {0.0139248*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_6 bl6 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.0189287*c_bitline/tclk} {(19.5-early)*tclk} {0.0189287*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_7 bl7 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.0257309*c_bitline/tclk} {(19.5-early)*tclk} {0.0257309*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_8 bl8 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.0349774*c_bitline/tclk} {(19.5-early)*tclk} {0.0349774*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_9 bl9 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.0475468*c_bitline/tclk} {(19.5-early)*tclk} {0.0475468*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_10 bl10 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.064633*c_bitline/tclk} {(19.5-early)*tclk} {0.064633*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_11 bl11 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.0878593*c_bitline/tclk} {(19.5-early)*tclk} {0.0878593*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_12 bl12 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.119432*c_bitline/tclk} {(19.5-early)*tclk} {0.119432*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_13 bl13 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.162351*c_bitline/tclk} {(19.5-early)*tclk} {0.162351*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_14 bl14 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.220693*c_bitline/tclk} {(19.5-early)*tclk} {0.220693*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)
ICELL10_15 bl15 vss pwl(0 0 {(16.5-early)*tclk} 0 {(16.5-early)*tclk+tedge} {0.3*c_bitline/tclk} {(19.5-early)*tclk} {0.3*c_bitline/tclk} {(19.5-early)*tclk+tedge} 0)

VCE ce_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {9*tclk} {1*vsup} {9*tclk+tedge} {0*vsup} {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup} {15*tclk} {1*vsup} {15*tclk+tedge} {0*vsup})
RCE ce_src ce {rsrc}
VWE we_src 0 pwl(0 0)
RWE we_src we {rsrc}
VRNG rng_src 0 {rng > 0.5 ? vsup : 0}
RRNG rng_src rng {rsrc}
VA0 a0_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RA0 a0_src a0 {rsrc}
VA1 a1_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RA1 a1_src a1 {rsrc}
VA2 a2_src 0 pwl(0 0 {8*tclk} {0*vsup} {8*tclk+tedge} {1*vsup} {14*tclk} {1*vsup} {14*tclk+tedge} {0*vsup})
RA2 a2_src a2 {rsrc}
VA3 a3_src 0 pwl(0 0 {14*tclk} {0*vsup} {14*tclk+tedge} {1*vsup})
RA3 a3_src a3 {rsrc}
VD0 d0_src 0 pwl(0 0)
RD0 d0_src d0 {rsrc}
VD1 d1_src 0 pwl(0 0)
RD1 d1_src d1 {rsrc}
VD2 d2_src 0 pwl(0 0)
RD2 d2_src d2 {rsrc}
VD3 d3_src 0 pwl(0 0)
RD3 d3_src d3 {rsrc}
VD4 d4_src 0 pwl(0 0)
RD4 d4_src d4 {rsrc}
VD5 d5_src 0 pwl(0 0)
RD5 d5_src d5 {rsrc}
VD6 d6_src 0 pwl(0 0)
RD6 d6_src d6 {rsrc}
VD7 d7_src 0 pwl(0 0)
RD7 d7_src d7 {rsrc}
VD8 d8_src 0 pwl(0 0)
RD8 d8_src d8 {rsrc}
VD9 d9_src 0 pwl(0 0)
RD9 d9_src d9 {rsrc}
VD10 d10_src 0 pwl(0 0)
RD10 d10_src d10 {rsrc}
VD11 d11_src 0 pwl(0 0)
RD11 d11_src d11 {rsrc}
VD12 d12_src 0 pwl(0 0)
RD12 d12_src d12 {rsrc}
VD13 d13_src 0 pwl(0 0)
RD13 d13_src d13 {rsrc}
VD14 d14_src 0 pwl(0 0)
RD14 d14_src d14 {rsrc}
VD15 d15_src 0 pwl(0 0)
RD15 d15_src d15 {rsrc}
.save v(clk) v(wle) v(wl5) v(wl10) v(pch_n) v(sae) v(bl0) v(blb0) v(q0) v(bl1) v(blb1) v(q1) v(bl2) v(blb2) v(q2) v(bl3) v(blb3) v(q3) v(bl4) v(blb4) v(q4) v(bl5) v(blb5) v(q5) v(bl6) v(blb6) v(q6) v(bl7) v(blb7) v(q7) v(bl8) v(blb8) v(q8) v(bl9) v(blb9) v(q9) v(bl10) v(blb10) v(q10) v(bl11) v(blb11) v(q11) v(bl12) v(blb12) v(q12) v(bl13) v(blb13) v(q13) v(bl14) v(blb14) v(q14) v(bl15) v(blb15) v(q15)

.option klu
.tran 100p {21*tclk} 0 {rng > 0.5 ? 2.5e-10 : 1e-10}
.control
run
let half = supply/2
echo "supply = $&supply"
let t = (10.25-lrange)*period
let clk_up = -1
let output_up = -1
let line_up = -1
let line_before = -100
meas tran clk_up when v(clk)=$&half rise=1 td=$&t > /dev/null
meas tran output_up when v(wle)=$&half rise=1 td=$&t > /dev/null
meas tran line_up when v(wl5)=$&half rise=1 td=$&t > /dev/null
meas tran line_before find v(wl5) at=$&clk_up > /dev/null
if clk_up < t | output_up < clk_up | output_up > clk_up + period | line_up < output_up | line_up > clk_up + 2*period | line_before > half | line_before < -50
  echo "periphery: wl5 did not follow the edge of its phase in the read of row 5"
  quit 1
end
let t_wl_r5 = (line_up - clk_up)*1e9
echo "t_wl_r5 = $&t_wl_r5"
let t = (10.25-lrange)*period
let clk_up = -1
let output_up = -1
let line_up = -1
let line_before = -100
meas tran clk_up when v(clk)=$&half rise=1 td=$&t > /dev/null
meas tran output_up when v(pch_n)=$&half rise=1 td=$&t > /dev/null
meas tran line_up when v(pch_n)=$&half rise=1 td=$&t > /dev/null
meas tran line_before find v(pch_n) at=$&clk_up > /dev/null
if clk_up < t | output_up < clk_up | output_up > clk_up + period | line_up < output_up | line_up > clk_up + 2*period | line_before > half | line_before < -50
  echo "periphery: pch_n did not follow the edge of its phase in the read of row 5"
  quit 1
end
let t_pch_r5 = (line_up - clk_up)*1e9
echo "t_pch_r5 = $&t_pch_r5"
let t = (11.25-lrange)*period
let clk_up = -1
let output_up = -1
let line_up = -1
let line_before = -100
meas tran clk_up when v(clk)=$&half rise=1 td=$&t > /dev/null
meas tran output_up when v(sae)=$&half rise=1 td=$&t > /dev/null
meas tran line_up when v(sae)=$&half rise=1 td=$&t > /dev/null
meas tran line_before find v(sae) at=$&clk_up > /dev/null
if clk_up < t | output_up < clk_up | output_up > clk_up + period | line_up < output_up | line_up > clk_up + 2*period | line_before > half | line_before < -50
  echo "periphery: sae did not follow the edge of its phase in the read of row 5"
  quit 1
end
let t_sae_r5 = (line_up - clk_up)*1e9
echo "t_sae_r5 = $&t_sae_r5"
let sae_up = line_up
let t_end = 14.25*period
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl0) at=$&sae_up > /dev/null
meas tran blb_level find v(blb0) at=$&sae_up > /dev/null
meas tran q_before find v(q0) at=$&sae_up > /dev/null
meas tran q_after find v(q0) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 0 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c0 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c0 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q0)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 0 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c0 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl1) at=$&sae_up > /dev/null
meas tran blb_level find v(blb1) at=$&sae_up > /dev/null
meas tran q_before find v(q1) at=$&sae_up > /dev/null
meas tran q_after find v(q1) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 1 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c1 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c1 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q1)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 1 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c1 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl2) at=$&sae_up > /dev/null
meas tran blb_level find v(blb2) at=$&sae_up > /dev/null
meas tran q_before find v(q2) at=$&sae_up > /dev/null
meas tran q_after find v(q2) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 2 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c2 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c2 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q2)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 2 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c2 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl3) at=$&sae_up > /dev/null
meas tran blb_level find v(blb3) at=$&sae_up > /dev/null
meas tran q_before find v(q3) at=$&sae_up > /dev/null
meas tran q_after find v(q3) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 3 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c3 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c3 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q3)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 3 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c3 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl4) at=$&sae_up > /dev/null
meas tran blb_level find v(blb4) at=$&sae_up > /dev/null
meas tran q_before find v(q4) at=$&sae_up > /dev/null
meas tran q_after find v(q4) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 4 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c4 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c4 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q4)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 4 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c4 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl5) at=$&sae_up > /dev/null
meas tran blb_level find v(blb5) at=$&sae_up > /dev/null
meas tran q_before find v(q5) at=$&sae_up > /dev/null
meas tran q_after find v(q5) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 5 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c5 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c5 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q5)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 5 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c5 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl6) at=$&sae_up > /dev/null
meas tran blb_level find v(blb6) at=$&sae_up > /dev/null
meas tran q_before find v(q6) at=$&sae_up > /dev/null
meas tran q_after find v(q6) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 6 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c6 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c6 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q6)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 6 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c6 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl7) at=$&sae_up > /dev/null
meas tran blb_level find v(blb7) at=$&sae_up > /dev/null
meas tran q_before find v(q7) at=$&sae_up > /dev/null
meas tran q_after find v(q7) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 7 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c7 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c7 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q7)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 7 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c7 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl8) at=$&sae_up > /dev/null
meas tran blb_level find v(blb8) at=$&sae_up > /dev/null
meas tran q_before find v(q8) at=$&sae_up > /dev/null
meas tran q_after find v(q8) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 8 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c8 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c8 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q8)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 8 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c8 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl9) at=$&sae_up > /dev/null
meas tran blb_level find v(blb9) at=$&sae_up > /dev/null
meas tran q_before find v(q9) at=$&sae_up > /dev/null
meas tran q_after find v(q9) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 9 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c9 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c9 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q9)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 9 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c9 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl10) at=$&sae_up > /dev/null
meas tran blb_level find v(blb10) at=$&sae_up > /dev/null
meas tran q_before find v(q10) at=$&sae_up > /dev/null
meas tran q_after find v(q10) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 10 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c10 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c10 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q10)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 10 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c10 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl11) at=$&sae_up > /dev/null
meas tran blb_level find v(blb11) at=$&sae_up > /dev/null
meas tran q_before find v(q11) at=$&sae_up > /dev/null
meas tran q_after find v(q11) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 11 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c11 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c11 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q11)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 11 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c11 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl12) at=$&sae_up > /dev/null
meas tran blb_level find v(blb12) at=$&sae_up > /dev/null
meas tran q_before find v(q12) at=$&sae_up > /dev/null
meas tran q_after find v(q12) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 12 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c12 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c12 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q12)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 12 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c12 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl13) at=$&sae_up > /dev/null
meas tran blb_level find v(blb13) at=$&sae_up > /dev/null
meas tran q_before find v(q13) at=$&sae_up > /dev/null
meas tran q_after find v(q13) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 13 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c13 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c13 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q13)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 13 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c13 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl14) at=$&sae_up > /dev/null
meas tran blb_level find v(blb14) at=$&sae_up > /dev/null
meas tran q_before find v(q14) at=$&sae_up > /dev/null
meas tran q_after find v(q14) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 14 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c14 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c14 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q14)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 14 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c14 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl15) at=$&sae_up > /dev/null
meas tran blb_level find v(blb15) at=$&sae_up > /dev/null
meas tran q_before find v(q15) at=$&sae_up > /dev/null
meas tran q_after find v(q15) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 15 in the read of row 5"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r5_c15 = $&split"
let resolved = 0
if q_before < half & q_after > half
  let resolved = 1
end
echo "resolved_r5_c15 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q15)=$&half rise=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 15 in the read of row 5"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r5_c15 = $&latch"
end
let t = (16.25-lrange)*period
let clk_up = -1
let output_up = -1
let line_up = -1
let line_before = -100
meas tran clk_up when v(clk)=$&half rise=1 td=$&t > /dev/null
meas tran output_up when v(wle)=$&half rise=1 td=$&t > /dev/null
meas tran line_up when v(wl10)=$&half rise=1 td=$&t > /dev/null
meas tran line_before find v(wl10) at=$&clk_up > /dev/null
if clk_up < t | output_up < clk_up | output_up > clk_up + period | line_up < output_up | line_up > clk_up + 2*period | line_before > half | line_before < -50
  echo "periphery: wl10 did not follow the edge of its phase in the read of row 10"
  quit 1
end
let t_wl_r10 = (line_up - clk_up)*1e9
echo "t_wl_r10 = $&t_wl_r10"
let t = (16.25-lrange)*period
let clk_up = -1
let output_up = -1
let line_up = -1
let line_before = -100
meas tran clk_up when v(clk)=$&half rise=1 td=$&t > /dev/null
meas tran output_up when v(pch_n)=$&half rise=1 td=$&t > /dev/null
meas tran line_up when v(pch_n)=$&half rise=1 td=$&t > /dev/null
meas tran line_before find v(pch_n) at=$&clk_up > /dev/null
if clk_up < t | output_up < clk_up | output_up > clk_up + period | line_up < output_up | line_up > clk_up + 2*period | line_before > half | line_before < -50
  echo "periphery: pch_n did not follow the edge of its phase in the read of row 10"
  quit 1
end
let t_pch_r10 = (line_up - clk_up)*1e9
echo "t_pch_r10 = $&t_pch_r10"
let t = (17.25-lrange)*period
let clk_up = -1
let output_up = -1
let line_up = -1
let line_before = -100
meas tran clk_up when v(clk)=$&half rise=1 td=$&t > /dev/null
meas tran output_up when v(sae)=$&half rise=1 td=$&t > /dev/null
meas tran line_up when v(sae)=$&half rise=1 td=$&t > /dev/null
meas tran line_before find v(sae) at=$&clk_up > /dev/null
if clk_up < t | output_up < clk_up | output_up > clk_up + period | line_up < output_up | line_up > clk_up + 2*period | line_before > half | line_before < -50
  echo "periphery: sae did not follow the edge of its phase in the read of row 10"
  quit 1
end
let t_sae_r10 = (line_up - clk_up)*1e9
echo "t_sae_r10 = $&t_sae_r10"
let sae_up = line_up
let t_end = 20.25*period
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl0) at=$&sae_up > /dev/null
meas tran blb_level find v(blb0) at=$&sae_up > /dev/null
meas tran q_before find v(q0) at=$&sae_up > /dev/null
meas tran q_after find v(q0) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 0 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c0 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c0 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q0)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 0 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c0 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl1) at=$&sae_up > /dev/null
meas tran blb_level find v(blb1) at=$&sae_up > /dev/null
meas tran q_before find v(q1) at=$&sae_up > /dev/null
meas tran q_after find v(q1) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 1 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c1 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c1 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q1)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 1 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c1 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl2) at=$&sae_up > /dev/null
meas tran blb_level find v(blb2) at=$&sae_up > /dev/null
meas tran q_before find v(q2) at=$&sae_up > /dev/null
meas tran q_after find v(q2) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 2 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c2 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c2 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q2)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 2 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c2 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl3) at=$&sae_up > /dev/null
meas tran blb_level find v(blb3) at=$&sae_up > /dev/null
meas tran q_before find v(q3) at=$&sae_up > /dev/null
meas tran q_after find v(q3) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 3 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c3 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c3 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q3)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 3 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c3 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl4) at=$&sae_up > /dev/null
meas tran blb_level find v(blb4) at=$&sae_up > /dev/null
meas tran q_before find v(q4) at=$&sae_up > /dev/null
meas tran q_after find v(q4) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 4 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c4 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c4 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q4)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 4 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c4 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl5) at=$&sae_up > /dev/null
meas tran blb_level find v(blb5) at=$&sae_up > /dev/null
meas tran q_before find v(q5) at=$&sae_up > /dev/null
meas tran q_after find v(q5) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 5 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c5 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c5 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q5)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 5 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c5 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl6) at=$&sae_up > /dev/null
meas tran blb_level find v(blb6) at=$&sae_up > /dev/null
meas tran q_before find v(q6) at=$&sae_up > /dev/null
meas tran q_after find v(q6) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 6 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c6 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c6 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q6)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 6 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c6 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl7) at=$&sae_up > /dev/null
meas tran blb_level find v(blb7) at=$&sae_up > /dev/null
meas tran q_before find v(q7) at=$&sae_up > /dev/null
meas tran q_after find v(q7) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 7 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c7 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c7 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q7)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 7 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c7 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl8) at=$&sae_up > /dev/null
meas tran blb_level find v(blb8) at=$&sae_up > /dev/null
meas tran q_before find v(q8) at=$&sae_up > /dev/null
meas tran q_after find v(q8) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 8 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c8 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c8 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q8)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 8 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c8 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl9) at=$&sae_up > /dev/null
meas tran blb_level find v(blb9) at=$&sae_up > /dev/null
meas tran q_before find v(q9) at=$&sae_up > /dev/null
meas tran q_after find v(q9) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 9 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c9 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c9 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q9)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 9 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c9 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl10) at=$&sae_up > /dev/null
meas tran blb_level find v(blb10) at=$&sae_up > /dev/null
meas tran q_before find v(q10) at=$&sae_up > /dev/null
meas tran q_after find v(q10) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 10 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c10 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c10 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q10)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 10 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c10 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl11) at=$&sae_up > /dev/null
meas tran blb_level find v(blb11) at=$&sae_up > /dev/null
meas tran q_before find v(q11) at=$&sae_up > /dev/null
meas tran q_after find v(q11) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 11 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c11 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c11 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q11)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 11 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c11 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl12) at=$&sae_up > /dev/null
meas tran blb_level find v(blb12) at=$&sae_up > /dev/null
meas tran q_before find v(q12) at=$&sae_up > /dev/null
meas tran q_after find v(q12) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 12 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c12 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c12 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q12)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 12 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c12 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl13) at=$&sae_up > /dev/null
meas tran blb_level find v(blb13) at=$&sae_up > /dev/null
meas tran q_before find v(q13) at=$&sae_up > /dev/null
meas tran q_after find v(q13) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 13 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c13 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c13 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q13)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 13 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c13 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl14) at=$&sae_up > /dev/null
meas tran blb_level find v(blb14) at=$&sae_up > /dev/null
meas tran q_before find v(q14) at=$&sae_up > /dev/null
meas tran q_after find v(q14) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 14 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c14 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c14 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q14)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 14 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c14 = $&latch"
end
let bl_level = -1
let blb_level = -1
let q_before = -1
let q_after = -1
meas tran bl_level find v(bl15) at=$&sae_up > /dev/null
meas tran blb_level find v(blb15) at=$&sae_up > /dev/null
meas tran q_before find v(q15) at=$&sae_up > /dev/null
meas tran q_after find v(q15) at=$&t_end > /dev/null
if bl_level < -0.5 | blb_level < -0.5 | q_before < -0.5 | q_after < -0.5
  echo "periphery: no level of column 15 in the read of row 10"
  quit 1
end
let split = (bl_level - blb_level)*1000
echo "split_r10_c15 = $&split"
let resolved = 0
if q_before > half & q_after < half
  let resolved = 1
end
echo "resolved_r10_c15 = $&resolved"
if resolved > 0.5
  let q_cross = -1
  meas tran q_cross when v(q15)=$&half fall=1 td=$&sae_up > /dev/null
  if q_cross < sae_up
    echo "periphery: no Q edge of column 15 in the read of row 10"
    quit 1
  end
  let latch = (q_cross - sae_up)*1e9
  echo "latch_r10_c15 = $&latch"
end
.endc
.end
