/* Typer test: an output joined straight to an input */
module broken(A, B, Y);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(A),
    .B(B),
    .Y(_0_)
  );
  assign Y = A;
endmodule
