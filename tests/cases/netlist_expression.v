/* Typer test: an assign with logic in it */
module broken(A, B, Y);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(A),
    .Y(_0_)
  );
  assign Y = _0_ & B;
endmodule
