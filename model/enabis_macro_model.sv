`timescale 1ns / 1fs

// Real-number model of the ENABIS macro, for logic benches and for the model's read-access figure.
// The sequencer is the RTL itself, so every control line changes at its clock edge as in the netlist.
// The array model behind it delays those lines by the fitted decoder, precharge and sense figures,
// develops the bitline split from the cell's read current (split = I_read t / C_BL), and latches Q
// after A + B ln(1 V / split). A write lands only if the WAL pump, V_inj - VDD (K0 + RNG K1), reaches
// the cell's write floor.
module enabis_macro_model #(
    parameter real VDD_V,
    parameter real T_WL_NS,
    parameter real T_PCH_NS,
    parameter real T_SAE_NS,
    parameter real READ_K_UA_V2,
    parameter real READ_VT_V,
    parameter real C_BL_FF,
    parameter real LATCH_RISE_A_NS,
    parameter real LATCH_RISE_B_NS,
    parameter real LATCH_FALL_A_NS,
    parameter real LATCH_FALL_B_NS,
    parameter real SPLIT_RESOLVE_MV,
    parameter real VWAL_INJ0_V,
    parameter real VWAL_INJ1,
    parameter real VWAL_K0,
    parameter real VWAL_K1,
    parameter real VWAL_WRITE_V,
    parameter real READ_SNM_MV,
    parameter real WRITE_MARGIN_MV
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic        RNG,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    output logic        READY
);

    logic [3:0]  a_q;
    logic [15:0] d_q;
    logic        wle;
    logic        pch_n;
    logic        pre;
    logic        boost;
    logic        rng_q;
    logic        wde;
    logic        sae;

    // fitted figures out of their physical range
    initial begin
        if (!(VDD_V > 0.0))
            $fatal(1, "enabis_macro_model: VDD_V = %g V", VDD_V);
        if (!(T_WL_NS >= 0.0 && T_PCH_NS >= 0.0 && T_SAE_NS >= 0.0))
            $fatal(1, "enabis_macro_model: negative delay (T_WL_NS %g, T_PCH_NS %g, T_SAE_NS %g)",
                   T_WL_NS, T_PCH_NS, T_SAE_NS);
        if (!(READ_K_UA_V2 > 0.0))
            $fatal(1, "enabis_macro_model: READ_K_UA_V2 = %g uA/V2", READ_K_UA_V2);
        if (!(C_BL_FF > 0.0))
            $fatal(1, "enabis_macro_model: C_BL_FF = %g fF", C_BL_FF);
        if (!(LATCH_RISE_B_NS >= 0.0 && LATCH_FALL_B_NS >= 0.0))
            $fatal(1, "enabis_macro_model: latch slope below zero (LATCH_RISE_B_NS %g, LATCH_FALL_B_NS %g)",
                   LATCH_RISE_B_NS, LATCH_FALL_B_NS);
        if (!(SPLIT_RESOLVE_MV > 0.0))
            $fatal(1, "enabis_macro_model: SPLIT_RESOLVE_MV = %g mV", SPLIT_RESOLVE_MV);
    end

    enabis_sequencer sequencer (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CE    (CE),
        .WE    (WE),
        .RNG   (RNG),
        .A     (A),
        .D     (D),
        .READY (READY),
        .A_Q   (a_q),
        .D_Q   (d_q),
        .WLE   (wle),
        .PCH_N (pch_n),
        .PRE   (pre),
        .BOOST (boost),
        .RNG_Q (rng_q),
        .WDE   (wde),
        .SAE   (sae)
    );

    enabis_array_model #(
        .VDD_V           (VDD_V),
        .T_WL_NS         (T_WL_NS),
        .T_PCH_NS        (T_PCH_NS),
        .T_SAE_NS        (T_SAE_NS),
        .READ_K_UA_V2    (READ_K_UA_V2),
        .READ_VT_V       (READ_VT_V),
        .C_BL_FF         (C_BL_FF),
        .LATCH_RISE_A_NS (LATCH_RISE_A_NS),
        .LATCH_RISE_B_NS (LATCH_RISE_B_NS),
        .LATCH_FALL_A_NS (LATCH_FALL_A_NS),
        .LATCH_FALL_B_NS (LATCH_FALL_B_NS),
        .SPLIT_RESOLVE_MV(SPLIT_RESOLVE_MV),
        .VWAL_INJ0_V     (VWAL_INJ0_V),
        .VWAL_INJ1       (VWAL_INJ1),
        .VWAL_K0         (VWAL_K0),
        .VWAL_K1         (VWAL_K1),
        .VWAL_WRITE_V    (VWAL_WRITE_V),
        .READ_SNM_MV     (READ_SNM_MV),
        .WRITE_MARGIN_MV (WRITE_MARGIN_MV)
    ) core (
        .RST_N (RST_N),
        .A_Q   (a_q),
        .D_Q   (d_q),
        .WLE   (wle),
        .PCH_N (pch_n),
        .PRE   (pre),
        .BOOST (boost),
        .RNG_Q (rng_q),
        .WDE   (wde),
        .SAE   (sae),
        .Q     (Q)
    );

endmodule
