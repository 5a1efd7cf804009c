// Two kit cells in the form Yosys writes, pins out of the kit's order on purpose
module pair(A, SEL, Y);
  input [1:0] A;
  wire [1:0] A;
  input SEL;
  wire SEL;
  output Y;
  wire Y;
  wire \inner.n ;
  sg13g2_nand2_1 _1_ (
    .B(SEL),
    .Y(\inner.n ),
    .A(A[1])
  );
  sg13g2_inv_1 _2_ (
    .Y(Y),
    .A(\inner.n )
  );
endmodule
