// SAR search for the offset trim of the current-sense front end.
// Once RSTN is high and PD low, each TRIM bit from the MSB down gets a reset cycle with
// the loop closed and an integrate cycle with OPEN high, whose second half strobes the
// comparator through CMPCLK, and the bit is kept on CMP = 1 at the end of that cycle.
// After bit 0 DONE rises and the kit's clock gate stops the clock, while a PD pulse of
// any length before then clears the synchroniser and the search restarts when PD falls.
module sar_cal (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       PD,
    input  logic       CMP,
    output logic [5:0] TRIM,
    output logic       HALF,
    output logic       CAL,
    output logic       OPEN,
    output logic       CMPCLK,
    output logic       DONE
);

    localparam logic [5:0] FIRST_TRIAL = 6'b100000;

    logic clock_stopped_n, gated_clock;
    logic start_n;
    logic armed, running;
    logic integrate;
    logic [5:0] trial;

    // Clock gate
    // PD stops the clock ahead of the kit's clock gate, in a NAND whose other input then
    // blocks every path from VDD to VSS. A clock left running in power-down, with edges
    // of a few ns, would otherwise draw crowbar current through the first inverter it
    // meets. An edge made by PD falling while CLK is high can only set the first
    // synchroniser stage and reload the first trial code, and the next clock edge writes
    // both again before the search starts.
    sg13g2_nand2_1 clock_stop (
        .Y(clock_stopped_n),
        .A(CLK),
        .B(~PD)
    );

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clock),
        .CLK (~clock_stopped_n),
        .GATE(~(PD | DONE))
    );

    // Synchroniser and abort flag
    // PD clears it asynchronously, so even a pulse shorter than a clock period is kept
    // until PD falls and the search then starts again from the MSB.
    assign start_n = RSTN & ~PD;

    always_ff @(posedge gated_clock or negedge start_n) begin
        if (!start_n) begin
            armed     <= 1'b0;
            running   <= 1'b0;
            integrate <= 1'b0;
        end else begin
            armed     <= 1'b1;
            running   <= armed;
            integrate <= running & ~integrate;
        end
    end

    // Bit under trial
    // During the search every bit below the trial bit is 0, so the lowest 1 in TRIM
    // marks it and no bit counter is needed. This saves three flip-flops of leakage.
    always_comb begin
        logic clear;
        clear = 1'b1;
        for (int i = 0; i < 6; i++) begin
            trial[i] = TRIM[i] & clear;
            clear &= ~TRIM[i];
        end
    end

    // Trim register and DONE
    // Only the power-on reset clears them, so PD after DONE leaves the code alone. No
    // edge arrives after DONE, because the clock gate stops.
    always_ff @(posedge gated_clock or negedge RSTN) begin
        if (!RSTN) begin
            TRIM <= FIRST_TRIAL;
            DONE <= 1'b0;
        end else if (!running) begin
            TRIM <= FIRST_TRIAL;
        end else if (integrate) begin
            for (int i = 0; i < 6; i++) begin
                if (trial[i]) TRIM[i] <= CMP;
                else if (i < 5 && trial[i + 1]) TRIM[i] <= 1'b1;
            end
            if (trial[0]) DONE <= 1'b1;
        end
    end

    // Outputs
    // integrate changes only after CLK rises, so CMPCLK carries no glitch. The NOR is
    // placed by hand for the same reason as the clock stop, because CLK runs into it in
    // power-down too.
    assign CAL  = running & ~DONE;
    assign HALF = running & ~DONE;
    assign OPEN = integrate;

    sg13g2_nor2_1 strobe (
        .Y(CMPCLK),
        .A(CLK),
        .B(~integrate)
    );

endmodule
