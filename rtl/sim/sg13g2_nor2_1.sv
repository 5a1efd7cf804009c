// Behavioural model of the kit's NOR2, for simulation only
module sg13g2_nor2_1 (
    output logic Y,
    input  logic A,
    input  logic B
);

    assign Y = ~(A | B);

endmodule
