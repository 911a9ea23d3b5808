// ENABIS access sequencer
//
// An access is requested by CE on a rising edge while READY is high. That edge (e0) captures A, D, WE
// and RNG in clock-gated registers and starts a three-bit Johnson counter that walks through the six
// phases p0 to p5, one a clock cycle, and then stops in p5, which is also the idle state. Every control
// line is an AND-OR of at most two adjacent counter bits and a mode bit. The mode bits change only at e0
// and e5, where the terms they enter are held at 0 or move the same way as the counter bit, so each line
// changes once on its edge and does not glitch.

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
    logic       start;
    logic       run_enable;
    logic       run_clock;
    logic       capture_clock;

    assign READY      = ~phase[0] & ~phase[2];
    assign start      = READY & CE;
    assign run_enable = ~READY | CE;

    // clock gates
    enabis_clock_gate #(.DRIVE(1)) run_gate (
        .CLK  (CLK),
        .GATE (run_enable),
        .GCLK (run_clock)
    );

    enabis_clock_gate #(.DRIVE(4)) capture_gate (
        .CLK  (CLK),
        .GATE (start),
        .GCLK (capture_clock)
    );

    // phase and write mode, clocked for the six edges of an access
    // write_run is cleared at the edge into p5, so it is 0 whenever a new access starts and only ever
    // rises together with phase[0]. The write decodes use it instead of write_q for that reason.
    always_ff @(posedge run_clock or negedge RST_N) begin
        if (!RST_N) begin
            phase     <= 3'b000;
            write_run <= 1'b0;
        end else begin
            phase     <= {phase[1:0], ~phase[2]};
            write_run <= (start & WE) | (write_run & (phase[0] | phase[1]));
        end
    end

    // access capture, clocked once an access at e0
    always_ff @(posedge capture_clock or negedge RST_N) begin
        if (!RST_N) begin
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
    // held at 0 by phase[1] and phase[2].
    logic read_n;
    logic read_l;

    assign read_n = ~write_q & ~RNG_Q;
    assign read_l = ~write_q &  RNG_Q;

    assign PCH_N = (write_run & (phase[0] | phase[1]))
                 | (read_n    &  phase[2])
                 | (read_l    & (phase[1] | phase[2]));

    assign WLE   = (write_run &  phase[2])
                 | (read_n    &  phase[1] & phase[2])
                 | (read_l    &  phase[0] & phase[1]);

    assign SAE   = (read_n    &  phase[2] & ~phase[0])
                 | (read_l    &  phase[1] &  phase[2]);

    assign WDE   = write_run & (phase[0] | phase[1]);
    assign PRE   = write_run &  phase[1];
    assign BOOST = write_run &  phase[1];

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
