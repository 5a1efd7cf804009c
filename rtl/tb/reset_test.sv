// Reset test of sar_cal: every output known after the power-on reset, RTL or gate netlist
`timescale 1ns / 1ps

module reset_test;

    localparam int  SCENARIOS = 4;
    localparam real PERIOD_NS = 1000.0;
    localparam real FIRST_CHECK_NS = 100.0;
    localparam real CHECK_STEP_NS = 25.0;
    localparam real END_NS = 26000.0;
    localparam int  REPORTED = 5;

    // Scenarios, each on its own copy of the logic
    string scenario_names [SCENARIOS] = '{"PD low", "PD high until after the reset",
                                          "PD falling during the reset", "PD low, CLK unknown at first"};
    real pd_fall_ns [SCENARIOS] = '{1.0, 5200.0, 1800.0, 1.0};
    int targets [SCENARIOS] = '{45, 18, 63, 0};

    localparam real RSTN_RISE_NS = 3300.0;
    localparam real PD_AFTER_DONE_NS = 21200.0;
    localparam real PD_AFTER_DONE_WIDTH_NS = 2000.0;

    logic clock = 1'bx;
    logic clock_late = 1'bx;
    logic [SCENARIOS-1:0] clk, rstn, pd, cmp;
    wire  [5:0] trim [SCENARIOS];
    wire  [SCENARIOS-1:0] half, cal, open, cmpclk, done;

    // Every register and input starts unknown. The inputs take their values at 1 ns, so an
    // RTL clear that acts only on an edge still sees one.
    initial begin
        #1 clock = 1'b0;
        forever #(PERIOD_NS / 2.0) clock = ~clock;
    end

    initial begin
        #400 clock_late = clock;
        forever @(clock) clock_late = clock;
    end

    for (genvar i = 0; i < SCENARIOS; i++) begin : scenario

        assign clk[i] = i == 3 ? clock_late : clock;

        sar_cal dut (
            .CLK   (clk[i]),
            .RSTN  (rstn[i]),
            .PD    (pd[i]),
            .CMP   (cmp[i]),
            .TRIM  (trim[i]),
            .HALF  (half[i]),
            .CAL   (cal[i]),
            .OPEN  (open[i]),
            .CMPCLK(cmpclk[i]),
            .DONE  (done[i])
        );

        initial begin
            rstn[i] = 1'bx;
            pd[i] = 1'bx;
            cmp[i] = 1'bx;
            #1;
            rstn[i] = 1'b0;
            pd[i] = pd_fall_ns[i] > 1.0 ? 1'b1 : 1'b0;
        end

        initial #(RSTN_RISE_NS) rstn[i] = 1'b1;
        initial if (pd_fall_ns[i] > 1.0) #(pd_fall_ns[i]) pd[i] = 1'b0;

        initial begin
            #(PD_AFTER_DONE_NS) pd[i] = 1'b1;
            #(PD_AFTER_DONE_WIDTH_NS) pd[i] = 1'b0;
        end

        // Comparator stand-in, unknown until the first strobe. It keeps a trial bit while
        // the trial code is at or below the target, so the search ends on the target.
        always @(posedge cmpclk[i])
            cmp[i] <= #10 (trim[i] <= targets[i]);

    end

    // Checks
    int unknowns [SCENARIOS];
    int reported = 0;

    function automatic int unknown_bits(input logic [10:0] value);
        int count;
        count = 0;
        for (int b = 0; b < 11; b++)
            if (value[b] !== 1'b0 && value[b] !== 1'b1) count++;
        return count;
    endfunction

    initial begin
        int total;
        for (int i = 0; i < SCENARIOS; i++) unknowns[i] = 0;

        #(FIRST_CHECK_NS + 3.0);
        while ($realtime < END_NS) begin
            for (int i = 0; i < SCENARIOS; i++) begin
                logic [10:0] outputs;
                int count;
                outputs = {trim[i], half[i], cal[i], open[i], cmpclk[i], done[i]};
                count = unknown_bits(outputs);
                if (count > 0 && reported < REPORTED) begin
                    $display("unknown: %s at %.3f us: TRIM %b HALF %b CAL %b OPEN %b CMPCLK %b DONE %b",
                             scenario_names[i], $realtime * 1e-3, trim[i], half[i], cal[i], open[i],
                             cmpclk[i], done[i]);
                    reported++;
                end
                unknowns[i] += count;
            end
            #(CHECK_STEP_NS);
        end

        // A run whose search did not finish has not shown the outputs after DONE.
        total = 0;
        for (int i = 0; i < SCENARIOS; i++) begin
            $display("%s: %0d unknown output bits, DONE %b, TRIM %b", scenario_names[i], unknowns[i],
                     done[i], trim[i]);
            if (done[i] === 1'b0) $fatal(1, "reset_test: %s: the search did not finish", scenario_names[i]);
            if (done[i] === 1'b1 && unknown_bits({trim[i], 5'b0}) == 0 && trim[i] != targets[i])
                $fatal(1, "reset_test: %s: the search ended on %0d instead of %0d", scenario_names[i],
                       trim[i], targets[i]);
            total += unknowns[i];
        end
        $display("unknown output bits: %0d", total);
        $finish;
    end

endmodule
