// sar_cal with one input and one output vector, for d_cosim through Verilator
module sar_cosim (
    input  logic [3:0]  in_vec,
    output logic [10:0] out_vec
);

    // in_vec = {CLK, RSTN, PD, CMP}
    // out_vec = {TRIM[5:0], HALF, CAL, OPEN, CMPCLK, DONE}
    sar_cal logic_core (
        .CLK   (in_vec[3]),
        .RSTN  (in_vec[2]),
        .PD    (in_vec[1]),
        .CMP   (in_vec[0]),
        .TRIM  (out_vec[10:5]),
        .HALF  (out_vec[4]),
        .CAL   (out_vec[3]),
        .OPEN  (out_vec[2]),
        .CMPCLK(out_vec[1]),
        .DONE  (out_vec[0])
    );

endmodule
