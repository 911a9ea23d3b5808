`timescale 1ns / 1fs

// Model read access on the stimulus of the transistor read-access deck, in clock periods
module read_access_tb;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic        RNG = 1'b0;
    logic [3:0]  A = 4'h0;
    logic [15:0] D = 16'h0000;
    wire  [15:0] Q;
    wire         READY;

    real tclk_ns;

    enabis_macro_model #(
`include "enabis_fit.svh"
    ) dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CE    (CE),
        .WE    (WE),
        .RNG   (RNG),
        .A     (A),
        .D     (D),
        .Q     (Q),
        .READY (READY)
    );

    // Q changes inside a read window
    logic        window_open = 1'b0;
    logic [15:0] last_q;
    logic [15:0] changed;
    logic [15:0] first_value;
    real         change_ns [0:15];

    always @(Q) begin
        for (int index = 0; index < 16; index++) begin
            if (window_open && !changed[index] && Q[index] !== last_q[index]) begin
                changed[index]     = 1'b1;
                first_value[index] = Q[index];
                change_ns[index]   = $realtime;
            end
        end
        last_q = Q;
    end

    // read figures
    int  reads_right = 0;
    real worst_access_ns = 0.0;
    real least_split_mv = 0.0;
    real write_vwal_v;
    real window_start_ns;
    int  window_firings;

    task automatic wait_periods(input real periods);
        real delay_ns;

        delay_ns = periods * tclk_ns - $realtime;
        if (delay_ns > 0.0) #(delay_ns);
    endtask

    task automatic open_window;
        window_start_ns = $realtime;
        window_firings  = dut.core.firings;
        changed         = 16'h0000;
        last_q          = Q;
        window_open     = 1'b1;
    endtask

    // A read is right when its wordline rose and its sense amplifiers fired once inside the window, and
    // every bit of Q changed first to the stored value and ended there.
    task automatic close_window(input int row, input logic [15:0] expected);
        real wordline_ns;
        real access_ns;
        int  faults;

        window_open = 1'b0;
        wordline_ns = dut.core.wl_rise_ns;
        faults      = 0;

        if (!(wordline_ns > window_start_ns)) begin
            $display("read of row %0d: no wordline rise", row);
            faults++;
        end
        if (dut.core.firings - window_firings != 1) begin
            $display("read of row %0d: the sense amplifiers fired %0d times", row,
                     dut.core.firings - window_firings);
            faults++;
        end
        for (int index = 0; index < 16; index++) begin
            if (!changed[index]) begin
                $display("read of row %0d: Q%0d did not change", row, index);
                faults++;
            end else if (first_value[index] !== expected[index] || Q[index] !== expected[index]) begin
                $display("read of row %0d: Q%0d went to %b and ended at %b, stored %b", row, index,
                         first_value[index], Q[index], expected[index]);
                faults++;
            end else begin
                access_ns = change_ns[index] - wordline_ns;
                if (access_ns > worst_access_ns) worst_access_ns = access_ns;
            end
        end

        if (faults == 0) begin
            if (reads_right == 0 || dut.core.split_mv < least_split_mv) least_split_mv = dut.core.split_mv;
            reads_right++;
        end
    endtask

    // plusargs
    initial begin
        string text;
        int    count;

        if (!$value$plusargs("tclk_ns=%s", text))
            $fatal(1, "read_access_tb: missing +tclk_ns=<clock period in ns>");
        count = $sscanf(text, "%f", tclk_ns);
        if (count != 1 || !(tclk_ns > 0.0))
            $fatal(1, "read_access_tb: +tclk_ns=%s is not a clock period", text);

        if (!$value$plusargs("rng=%s", text))
            $fatal(1, "read_access_tb: missing +rng=0 or +rng=1");
        if (text == "0")
            RNG = 1'b0;
        else if (text == "1")
            RNG = 1'b1;
        else
            $fatal(1, "read_access_tb: +rng=%s is neither 0 nor 1", text);

        fork
            begin
                int period;

                period = 0;
                forever begin
                    wait_periods(period + 0.5);
                    CLK = 1'b1;
                    wait_periods(period + 1.0);
                    CLK = 1'b0;
                    period++;
                end
            end
        join_none

        // Reset falls after time 0 so that the sequencer's reset sees an edge whatever order the
        // processes start in.
        wait_periods(0.25);
        RST_N = 1'b0;
        wait_periods(6.75);
        RST_N = 1'b1;

        // write ones to row 5, zeros to row 10
        wait_periods(8);
        CE = 1'b1;
        WE = 1'b1;
        A  = 4'd5;
        D  = 16'hFFFF;
        wait_periods(9);
        CE = 1'b0;

        wait_periods(14);
        if (!(dut.core.wl_rise_ns > 8.0 * tclk_ns))
            $fatal(1, "read_access_tb: no wordline rise in the write of row 5");
        write_vwal_v = dut.core.write_vwal_v;
        CE = 1'b1;
        A  = 4'd10;
        D  = 16'h0000;
        wait_periods(15);
        CE = 1'b0;

        // read row 5, then row 10
        wait_periods(20);
        CE = 1'b1;
        WE = 1'b0;
        A  = 4'd5;
        open_window();
        wait_periods(21);
        CE = 1'b0;

        wait_periods(26);
        close_window(5, 16'hFFFF);
        CE = 1'b1;
        A  = 4'd10;
        open_window();
        wait_periods(27);
        CE = 1'b0;

        wait_periods(34);
        close_window(10, 16'h0000);

        if (reads_right != 2)
            $fatal(1, "read_access_tb: %0d of 2 reads right", reads_right);

        $display("model_access = %.6f", worst_access_ns);
        $display("model_split = %.4f", least_split_mv);
        $display("model_vwal = %.6f", write_vwal_v);
        $display("model_reads_right = %0d", reads_right);
        $finish;
    end

endmodule
