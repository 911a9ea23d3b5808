/* Typer test: a cell that the kit does not have */
module broken(A, B, Y);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  sky130_fd_sc_hd__nand7_1 _1_ (
    .A(A),
    .B(B),
    .Y(Y)
  );
endmodule
