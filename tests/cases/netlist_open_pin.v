/* Typer test: a kit cell with an input left open */
module broken(A, B, Y);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(A),
    .B(),
    .Y(Y)
  );
endmodule
