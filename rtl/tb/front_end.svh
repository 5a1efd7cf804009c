// Clock, sar_cal and the model wired as on the circuit, for the testbenches of the logic

logic CLK = 1'b0;
logic RSTN = 1'bx;
logic PD = 1'bx;
real sensep = 0.0;
real sensen = 0.0;
real vref = 0.3;
wire real out;
wire [5:0] TRIM;
wire HALF, CAL, OPEN, CMPCLK, DONE, CMP;

always #(PERIOD_NS / 2.0) CLK = ~CLK;

sar_cal dut (
    .CLK   (CLK),
    .RSTN  (RSTN),
    .PD    (PD),
    .CMP   (CMP),
    .TRIM  (TRIM),
    .HALF  (HALF),
    .CAL   (CAL),
    .OPEN  (OPEN),
    .CMPCLK(CMPCLK),
    .DONE  (DONE)
);

sense_model model (
    .SENSEP(sensep),
    .SENSEN(sensen),
    .VREF  (vref),
    .OUT   (out),
    .PD    (PD),
    .TRIM  (TRIM),
    .HALF  (HALF),
    .CAL   (CAL),
    .OPEN  (OPEN),
    .CMPCLK(CMPCLK),
    .CMP   (CMP)
);

function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
endfunction

// Code whose residual with HALF low is nearest zero, over the whole code range
function automatic int nearest_code();
    int best;
    best = 0;
    for (int code = 1; code < 64; code++)
        if (magnitude(model.residual(code, 1'b0)) < magnitude(model.residual(best, 1'b0)))
            best = code;
    return best;
endfunction
