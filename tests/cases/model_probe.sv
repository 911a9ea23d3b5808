`timescale 1ns / 1fs

// Extra top for the model's tests: prints each change of Q in the read bench with its time after the
// last wordline rise, so that the two reads can be told apart.
module model_probe;

    always @(read_access_tb.Q)
        if (read_access_tb.RST_N === 1'b1)
            $display("probe_q %h %.6f", read_access_tb.Q, $realtime - read_access_tb.dut.core.wl_rise_ns);

endmodule
