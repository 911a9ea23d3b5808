// ENABIS access sequencer
//
// An access is requested by CE on a rising edge while READY is high. That edge (e0) captures A, D, WE
// and RNG in clock-gated registers and starts a three-bit Johnson counter that walks through the six
// phases p0 to p5, one a clock cycle, and then stops in p5, which is also the idle state. Every control
// line is an AND-OR of at most two adjacent counter bits and a mode bit. The mode bits change only at e0
// and e5, where the terms they enter are held at 0 or move the same way as the counter bit, so each line
// changes once on its edge and does not glitch.
//
// Every path is a full cycle on the rising edge. The counter and write_run run on CLK itself and hold
// in p5 through their next-state logic, so no register's clock waits for an enable that the register
// itself launched; only the capture registers sit behind a clock gate, whose enable comes from the
// counter and CE.

module enabis_sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic        RNG,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic        READY,
    output logic [3:0]  A_Q,
    output logic [15:0] D_Q,
    output logic        WLE,
    output logic        PCH_N,
    output logic        PRE,
    output logic        BOOST,
    output logic        RNG_Q,
    output logic        WDE,
    output logic        SAE
);

    // Johnson phase counter: 000 p5 and idle, 001 p0, 011 p1, 111 p2, 110 p3, 100 p4
    logic [2:0] phase;
    logic       write_run;
    logic       write_q;
    logic       capture_clock;

    // next-state gates
    // A flop, one gate and a flop take 1.5 ns of the 1.6 ns cycle at ss_100C_1v60 and 5.0 ns of 5.2 ns
    // at ss_n40C_1v28 with the 5% derate. There a NOR or an OR-AND-invert, with two PMOS in series,
    // turns over in 0.6 to 1.3 ns, a two-stage AND or OR in about 1 ns, a NAND in 0.3 to 0.5 ns, and a
    // flop's clock to Q grows by about 0.3 ns for every two gate loads. So the next states are kit
    // inverters and NANDs, placed by hand so that synthesis cannot merge them with the decodes: an
    // inverter and two NANDs behind a register at most, two NANDs behind CE or WE. Each register drives
    // only these gates and one decode inverter. write_run goes on while phase[1] or ~phase[2], which in
    // the counter's six states is the same as phase[0] | phase[1] and keeps a load off phase[0]; the
    // clock gate's enable has its own NAND.
    logic phase0_n;        // ~phase[0]
    logic phase2_n;        // ~phase[2]
    logic start_n;         // ~(READY & CE), for the counter
    logic gate_n;          // ~(READY & CE), for the clock gate
    logic start;           // READY & CE: an access starts, the capture gate's enable
    logic run_hold_n;      // ~(phase[0] & ~phase[2]): the counter runs on in p0 and p1
    logic phase0_next;     // (phase[0] & ~phase[2]) | (READY & CE)
    logic write_start_n;   // ~(READY & CE & WE): a write starts
    logic write_hold1_n;   // ~(write_run & phase[1])
    logic write_hold2_n;   // ~(write_run & ~phase[2])
    logic write_run_next;  // a write starts or goes on; it ends at the edge into p5

    enabis_inv   u_phase0_n    (.A(phase[0]), .Y(phase0_n));
    enabis_inv   u_phase2_n    (.A(phase[2]), .Y(phase2_n));
    enabis_nand3 u_start_n     (.A(phase0_n), .B(phase2_n), .C(CE), .Y(start_n));
    enabis_nand3 u_gate_n      (.A(phase0_n), .B(phase2_n), .C(CE), .Y(gate_n));
    enabis_inv   u_start       (.A(gate_n), .Y(start));
    enabis_nand2 u_run_hold_n  (.A(phase[0]), .B(phase2_n), .Y(run_hold_n));
    enabis_nand2 u_phase0_next (.A(run_hold_n), .B(start_n), .Y(phase0_next));
    enabis_nand4 u_write_start (.A(phase0_n), .B(phase2_n), .C(CE), .D(WE), .Y(write_start_n));
    enabis_nand2 u_write_hold1 (.A(write_run), .B(phase[1]), .Y(write_hold1_n));
    enabis_nand2 u_write_hold2 (.A(write_run), .B(phase2_n), .Y(write_hold2_n));
    enabis_nand3 u_write_next  (.A(write_hold1_n), .B(write_hold2_n), .C(write_start_n), .Y(write_run_next));

    // decode inverters, the only other load on the state registers
    logic [2:0] ph_n;
    logic       write_run_n;

    enabis_inv u_ph0_n (.A(phase[0]), .Y(ph_n[0]));
    enabis_inv u_ph1_n (.A(phase[1]), .Y(ph_n[1]));
    enabis_inv u_ph2_n (.A(phase[2]), .Y(ph_n[2]));
    enabis_inv u_w_n   (.A(write_run), .Y(write_run_n));

    // clock gate of the capture registers
    enabis_clock_gate #(.DRIVE(4)) capture_gate (
        .CLK  (CLK),
        .GATE (start),
        .GCLK (capture_clock)
    );

    // phase and write mode, on every edge
    // The counter's first bit rises out of p5 only with CE, so the counter holds 000 while idle; in
    // p0 and p1 phase[0] keeps it running. write_run is cleared at the edge into p5, so it is 0
    // whenever a new access starts and only ever rises together with phase[0]. The write decodes use
    // it instead of write_q for that reason.
    // The three phase bits get flops of twice the drive (a dfrtp_4, with its extra output stage,
    // is slower at these loads). phase[0] drives six loads, the most of any register, and in the
    // routed flow phase[2] into write_run, through the wire to its two inverters, set setup at
    // ss_n40C_1v28 with 2.3 ns of clock to Q on the single drive.
    enabis_state_flop #(.DRIVE(2)) phase0_reg (.CLK(CLK), .RST_N(RST_N), .D(phase0_next),    .Q(phase[0]));
    enabis_state_flop #(.DRIVE(2)) phase1_reg (.CLK(CLK), .RST_N(RST_N), .D(phase[0]),       .Q(phase[1]));
    enabis_state_flop #(.DRIVE(2)) phase2_reg (.CLK(CLK), .RST_N(RST_N), .D(phase[1]),       .Q(phase[2]));
    enabis_state_flop #(.DRIVE(1)) write_reg  (.CLK(CLK), .RST_N(RST_N), .D(write_run_next), .Q(write_run));

    // access capture, clocked once an access at e0
    // The capture registers take their clock through the clock gate, 0.2 ns after CLK at
    // ff_n40C_1v95, and RST_N is released a quarter cycle after an edge, so their reset comes through a
    // delay gate that keeps its release clear of that late edge.
    logic capture_rst_n;

    enabis_reset_delay u_capture_rst_n (.A(RST_N), .Y(capture_rst_n));

    always_ff @(posedge capture_clock or negedge capture_rst_n) begin
        if (!capture_rst_n) begin
            A_Q     <= 4'h0;
            D_Q     <= 16'h0000;
            write_q <= 1'b0;
            RNG_Q   <= 1'b0;
        end else begin
            A_Q     <= A;
            D_Q     <= D;
            write_q <= WE;
            RNG_Q   <= RNG;
        end
    end

    // control decodes
    // The read modes come from write_q and RNG_Q, which change only at e0, where every read term is
    // held at 0 by phase[1] and phase[2]. The phase and write terms come through the decode inverters.
    logic read_n;
    logic read_l;
    logic [2:0] ph;
    logic w;

    assign read_n = ~write_q & ~RNG_Q;
    assign read_l = ~write_q &  RNG_Q;
    assign ph     = ~ph_n;
    assign w      = ~write_run_n;

    assign READY = ~ph[0] & ~ph[2];

    // PCH_N, WLE and SAE time the read: the precharge off and the wordline up a phase before SAE.
    // For these sums synthesis picks NOR3, OR-AND-invert and OR3 cells with an inverted input, which
    // rise through two or three PMOS in series and take over 5 ns from the clock at ss, 0 C, 1.30 V,
    // a whole L phase, once the cells carry their junctions and wiring. So the three lines are kit
    // NANDs placed by hand, NAND into NAND, fed by a second inverter on each decode inverter, which
    // keeps the loads off the state registers. In the counter's six states
    //   PCH_N = w & (ph0 | ph1) | read_n & ph2 | read_l & (ph1 | ph2)
    //         = w & ph0 | w & ph1 | ~write_q & ph2 | read_l & ph1,
    // since read_n | read_l is ~write_q. Each line still changes once on its edge: at every edge one
    // term moves, or a term falls while another holds the line, and at e0 every read term is held
    // at 0 by phase[1] or phase[2].
    logic [2:0] phd;       // the phases again, through a second inverter, for these three lines
    logic       wd;        // write_run again
    logic       read_any;  // ~write_q: a read in progress
    logic       wle_w_n, wle_rn_n, wle_rl_n, wle_d;
    logic       pch_w0_n, pch_w1_n, pch_r2_n, pch_l1_n, pch_d;

    assign read_any = ~write_q;

    enabis_inv u_phd0 (.A(ph_n[0]), .Y(phd[0]));
    enabis_inv u_phd1 (.A(ph_n[1]), .Y(phd[1]));
    enabis_inv u_phd2 (.A(ph_n[2]), .Y(phd[2]));
    enabis_inv u_wd   (.A(write_run_n), .Y(wd));

    enabis_nand2 u_wle_w  (.A(wd),     .B(phd[2]),              .Y(wle_w_n));
    enabis_nand3 u_wle_rn (.A(phd[2]), .B(phd[1]), .C(read_n),  .Y(wle_rn_n));
    enabis_nand3 u_wle_rl (.A(phd[1]), .B(phd[0]), .C(read_l),  .Y(wle_rl_n));
    enabis_nand3 u_wle    (.A(wle_w_n), .B(wle_rn_n), .C(wle_rl_n), .Y(wle_d));

    enabis_nand2 u_pch_w0 (.A(phd[0]), .B(wd),       .Y(pch_w0_n));
    enabis_nand2 u_pch_w1 (.A(phd[1]), .B(wd),       .Y(pch_w1_n));
    enabis_nand2 u_pch_r2 (.A(phd[2]), .B(read_any), .Y(pch_r2_n));
    enabis_nand2 u_pch_l1 (.A(phd[1]), .B(read_l),   .Y(pch_l1_n));
    enabis_nand4 u_pch    (.A(pch_w0_n), .B(pch_w1_n), .C(pch_r2_n), .D(pch_l1_n), .Y(pch_d));

    assign PCH_N = pch_d;
    assign WLE   = wle_d;

    // SAE's N term rises as phase[0] falls at e3 and takes ~phase[0] from an inverter of its own,
    // which the decode inverter's four loads would slow by 0.1 ns. Its last NAND has twice the
    // drive for the buf_12 behind it.
    logic sae_ph0_n, sae_n_n, sae_l_n, sae_d;

    enabis_inv   u_sae_ph0_n (.A(phase[0]), .Y(sae_ph0_n));
    enabis_nand3 u_sae_n (.A(sae_ph0_n), .B(phd[2]), .C(read_n), .Y(sae_n_n));
    enabis_nand3 u_sae_l (.A(phd[2]),    .B(phd[1]), .C(read_l), .Y(sae_l_n));
    enabis_nand2 #(.DRIVE(2)) u_sae (.A(sae_n_n), .B(sae_l_n), .Y(sae_d));

    assign SAE   = sae_d;

    assign WDE   = w & (ph[0] | ph[1]);
    assign PRE   = w &  ph[1];
    assign BOOST = w &  ph[1];

endmodule


// Integrated clock gate: GATE is latched while CLK is low and GCLK follows CLK while it is set.
// Synthesis places the kit's dlclkp cell of the given drive, simulation uses the equivalent latch.
module enabis_clock_gate #(
    parameter int DRIVE = 1
) (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef SYNTHESIS
    if (DRIVE >= 4) begin : drive_4
        sky130_fd_sc_hd__dlclkp_4 cell (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
    end else if (DRIVE >= 2) begin : drive_2
        sky130_fd_sc_hd__dlclkp_2 cell (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
    end else begin : drive_1
        sky130_fd_sc_hd__dlclkp_1 cell (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
    end
`else
    logic enable;

    always_latch begin
        if (!CLK) enable = GATE;
    end

    assign GCLK = CLK & enable;
`endif

endmodule



// Kit gates of the sequencer's next-state logic. Synthesis places the named kit cell; simulation uses
// its function.
module enabis_inv (
    input  logic A,
    output logic Y
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__inv_1 cell (.A(A), .Y(Y));
`else
    assign Y = ~A;
`endif
endmodule

module enabis_nand2 #(
    parameter int DRIVE = 1
) (
    input  logic A,
    input  logic B,
    output logic Y
);
`ifdef SYNTHESIS
    if (DRIVE >= 2) begin : drive_2
        sky130_fd_sc_hd__nand2_2 cell (.A(A), .B(B), .Y(Y));
    end else begin : drive_1
        sky130_fd_sc_hd__nand2_1 cell (.A(A), .B(B), .Y(Y));
    end
`else
    assign Y = ~(A & B);
`endif
endmodule

module enabis_nand3 (
    input  logic A,
    input  logic B,
    input  logic C,
    output logic Y
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__nand3_1 cell (.A(A), .B(B), .C(C), .Y(Y));
`else
    assign Y = ~(A & B & C);
`endif
endmodule

module enabis_nand4 (
    input  logic A,
    input  logic B,
    input  logic C,
    input  logic D,
    output logic Y
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__nand4_1 cell (.A(A), .B(B), .C(C), .D(D), .Y(Y));
`else
    assign Y = ~(A & B & C & D);
`endif
endmodule

// State register with asynchronous reset. Synthesis places the kit's dfrtp of the given drive,
// simulation uses the equivalent flop.
module enabis_state_flop #(
    parameter int DRIVE = 1
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic D,
    output logic Q
);
`ifdef SYNTHESIS
    if (DRIVE >= 2) begin : drive_2
        sky130_fd_sc_hd__dfrtp_2 cell (.CLK(CLK), .D(D), .RESET_B(RST_N), .Q(Q));
    end else begin : drive_1
        sky130_fd_sc_hd__dfrtp_1 cell (.CLK(CLK), .D(D), .RESET_B(RST_N), .Q(Q));
    end
`else
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) Q <= 1'b0;
        else        Q <= D;
    end
`endif
endmodule

// Delay gate on the capture registers' reset. Synthesis places the kit's dlygate4sd1_1, simulation
// passes the reset through.
module enabis_reset_delay (
    input  logic A,
    output logic Y
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlygate4sd1_1 cell (.A(A), .X(Y));
`else
    assign Y = A;
`endif
endmodule
