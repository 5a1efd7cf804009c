// Behavioural model of the kit's clock gate, for simulation only
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch begin
        if (!CLK) enable = GATE;
    end

    assign GCLK = CLK & enable;

endmodule
