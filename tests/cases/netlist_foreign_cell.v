/* Typer test: a Yosys internal cell left unmapped */
module broken(A, B, Y);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  \$_AND_  _1_ (
    .A(A),
    .B(B),
    .Y(Y)
  );
endmodule
