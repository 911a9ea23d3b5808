/* Typer test: a flop, gates, a bus alias, a constant output and a constant pin */
module small(CLK, RST_N, A, Y, Z, K);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input [1:0] A;
  wire [1:0] A;
  output [1:0] Y;
  wire [1:0] Y;
  output Z;
  wire Z;
  output K;
  wire K;
  wire _0_;
  wire [1:0] q;
  wire \held.state ;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(A[0]),
    .B(A[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(CLK),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(\held.state ),
    .Y(Z)
  );
  sky130_fd_sc_hd__buf_2 _4_ (
    .A(q[1]),
    .X(Y[1])
  );
  sky130_fd_sc_hd__nand2_1 _5_ (
    .A(_0_),
    .B(1'h1),
    .Y(K)
  );
  assign q[1] = q[0];
  assign \held.state  = q[1];
  assign Y[0] = 1'h0;
endmodule
