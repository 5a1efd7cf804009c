// Calibration of the real-number model by sar_cal over a list of mismatch draws
`timescale 1ns / 1ps

module record_bench;

    localparam real PERIOD_NS = 1000.0;
    localparam real SEARCH_LIMIT_NS = 16000.0;
    localparam real SETTLE_NS = 3000.0;

    `include "rtl/tb/front_end.svh"

    // One draw a line: index, offset_v, weight0_v to weight5_v, weight_half_v, cmp_offset_v
    initial begin
        string params, draws;
        int file, count, index;
        real offset, weight0, weight1, weight2, weight3, weight4, weight5, half, comparator;
        realtime start, done;

        if (!$value$plusargs("params=%s", params)) $fatal(1, "record_bench: no +params=FILE");
        if (!$value$plusargs("draws=%s", draws)) $fatal(1, "record_bench: no +draws=FILE");
        model.load(params);
        #1;
        RSTN = 1'b0;
        PD = 1'b1;

        file = $fopen(draws, "r");
        if (file == 0) $fatal(1, "record_bench: cannot open %s", draws);
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %f %f %f %f %f %f %f %f %f\n", index, offset, weight0, weight1, weight2,
                            weight3, weight4, weight5, half, comparator);
            if (count != 10) $fatal(1, "record_bench: unreadable line in %s", draws);
            model.offset_v = offset;
            model.weight_v[0] = weight0;
            model.weight_v[1] = weight1;
            model.weight_v[2] = weight2;
            model.weight_v[3] = weight3;
            model.weight_v[4] = weight4;
            model.weight_v[5] = weight5;
            model.weight_half_v = half;
            model.cmp_offset_v = comparator;

            // power-up as in the SAR testbench, with the release at a phase of its own
            @(posedge CLK);
            RSTN = 1'b0;
            PD = 1'b1;
            #(PERIOD_NS) PD = 1'b0;
            #(PERIOD_NS + 3.0 + (index * 211) % 995) RSTN = 1'b1;
            start = $realtime;
            while (DONE !== 1'b1 && $realtime - start < SEARCH_LIMIT_NS) #10;
            if (DONE !== 1'b1) $fatal(1, "record_bench: draw %0d: no DONE within 16 us", index);
            done = $realtime - start;

            #(SETTLE_NS);
            $display("draw %0d code %0d nearest %0d done_us %.2f offset_uv %.4f", index, TRIM, nearest_code(),
                     done * 1e-3, (out - vref) / 20.0 * 1e6);
        end
        $fclose(file);
        $finish;
    end

endmodule
