/* Typer test: a netlist cut off inside an instance */
module broken(A, B, Y);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(A),
    .B(B
