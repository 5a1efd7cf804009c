// Behavioural model of the kit's NAND2, for simulation only
module sg13g2_nand2_1 (
    output logic Y,
    input  logic A,
    input  logic B
);

    assign Y = ~(A & B);

endmodule
