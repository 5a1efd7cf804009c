// DC testbench of the real-number model: normal mode, one settled OUT for each point of a file.
`timescale 1ns / 1ps

module dc_tb;

    real sensep = 0.0;
    real sensen = 0.0;
    real vref = 0.3;
    real out;
    logic [5:0] trim = 6'd0;
    logic half = 1'b0;
    logic cmp;

    sense_model dut (
        .SENSEP(sensep), .SENSEN(sensen), .VREF(vref), .OUT(out),
        .PD(1'b0), .TRIM(trim), .HALF(half), .CAL(1'b0), .OPEN(1'b0), .CMPCLK(1'b0),
        .CMP(cmp)
    );

    // Points, one "SENSEP SENSEN VREF CODE" a line
    // Each point holds for settle_us, far beyond the wake-up and the closed-loop pole, so
    // OUT is the model's DC solution.
    initial begin
        string path;
        int file, count, index, code;
        real settle_us;
        if (!$value$plusargs("points=%s", path)) $fatal(1, "dc_tb: no +points=FILE");
        if (!$value$plusargs("settle_us=%f", settle_us)) settle_us = 20.0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dc_tb: cannot open %s", path);
        index = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f %d\n", sensep, sensen, vref, code);
            if (count != 4) $fatal(1, "dc_tb: unreadable line %0d in %s", index + 1, path);
            trim = code[5:0];
            #(settle_us * 1000.0);
            $display("point %0d out = %.12e", index, out);
            index = index + 1;
        end
        $fclose(file);
        $display("points = %0d", index);
        $finish;
    end

endmodule
