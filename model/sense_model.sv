// Real-number model of the current-sense front end. The OTA is a gain A with an input
// offset that the trim DAC moves by one weight a bit, inside the four-resistor network, so
// OUT settles to the solution of the network equations with one pole. In calibration the
// sense ends are grounded, and with OPEN high the OTA runs open loop until the strobe delay
// after CMPCLK closes the loop again. PD pulls OUT low, and the wake-up is a delay followed
// by a first-order settling. The comparator samples OUT against VREF on CMPCLK.
`timescale 1ns / 1ps

module sense_model (
    input  real        SENSEP,
    input  real        SENSEN,
    input  real        VREF,
    output real        OUT,
    input  logic       PD,
    input  logic [5:0] TRIM,
    input  logic       HALF,
    input  logic       CAL,
    input  logic       OPEN,
    input  logic       CMPCLK,
    output logic       CMP
);

    localparam real PI = 3.141592653589793;
    localparam real STEP_NS = 1.0;

    // Parameters, volts, seconds and hertz
    real ratio_p      = 20.0;      // R4 / R3 with S_P, normal mode
    real ratio_n      = 20.0;      // R2 / R1 with S_N, normal mode
    real ratio_cal_p  = 19.6;      // R4 / R3 with S_G, calibration
    real ratio_cal_n  = 19.6;      // R2 / R1 with S_G, calibration
    real gain_ota     = 5000.0;    // large-signal, OUT 0.3 V to 0.7 V near mid-scale
    real offset_v     = 4.3e-3;    // at the OTA input, code 0, HALF low
    real weight_v [6] = '{0.27e-3, 0.54e-3, 1.08e-3, 2.16e-3, 4.32e-3, 8.64e-3};
    real weight_half_v = -0.135e-3;  // HALF steers into OUTL and raises OUT, against the bits
    real tap_offset_v = 0.0;       // network at the OTA input, normal mode (tap leakage)
    real bandwidth_hz = 1.0e6;     // closed loop, -3 dB
    real slew_v_per_s = 2.0e6;
    real wake_delay_s = 0.3e-6;
    real wake_tau_s   = 0.25e-6;
    real swing_low_v  = 0.05;
    real swing_high_v = 1.0;
    real pd_tau_s     = 0.4e-6;    // R2 with the 2 pF load
    real open_delay_s = 170e-9;    // strobe to the loop closing again
    real cmp_offset_v = 0.0;       // at OUT against VREF
    real cmp_delay_s  = 10e-9;

    // Trim and residual at the OTA input
    function automatic real residual(input logic [5:0] code, input logic half);
        real sum;
        sum = offset_v - (half ? weight_half_v : 0.0);
        for (int i = 0; i < 6; i++)
            if (code[i]) sum -= weight_v[i];
        return sum;
    endfunction

    // Closed-loop output
    // With the OTA as OUT = VREF + A (V+ - V- + Vres), the network gives
    // V+ = (alpha Vp + VREF) / (1 + alpha) and V- = (beta Vn + OUT) / (1 + beta).
    function automatic real closed_loop(input real vp, input real vn, input real vref,
                                        input real alpha, input real beta, input real vres);
        real vplus;
        vplus = (alpha * vp + vref) / (1.0 + alpha);
        return (vref + gain_ota * (vplus + vres - beta * vn / (1.0 + beta)))
             / (1.0 + gain_ota / (1.0 + beta));
    endfunction

    // Effective OPEN
    // The calibration switches close the loop again open_delay_s after CMPCLK rises.
    logic loop_open;
    real strobe_time = -1.0;

    always @(posedge CMPCLK) strobe_time = $realtime;
    always @(negedge OPEN) strobe_time = -1.0;

    assign loop_open = CAL && OPEN
        && !(strobe_time >= 0.0 && $realtime - strobe_time >= open_delay_s * 1e9);

    // Output
    real out_v = 0.0;
    real wake_time = 0.0;
    assign OUT = out_v;

    always @(negedge PD) wake_time = $realtime;

    always #(STEP_NS) begin
        real target, tau, step, since_wake, gbw, vres;
        vres = residual(TRIM, HALF);
        since_wake = ($realtime - wake_time) * 1e-9;
        gbw = bandwidth_hz * (1.0 + ratio_n);

        if (PD !== 1'b0) begin
            target = 0.0;
            tau = pd_tau_s;
        end else if (since_wake < wake_delay_s) begin
            target = out_v;
            tau = wake_tau_s;
        end else if (loop_open) begin
            target = VREF + gain_ota * vres;
            tau = gain_ota / (2.0 * PI * gbw);
        end else begin
            if (CAL)
                target = closed_loop(0.0, 0.0, VREF, ratio_cal_p, ratio_cal_n, vres);
            else
                target = closed_loop(SENSEP, SENSEN, VREF, ratio_p, ratio_n, vres + tap_offset_v);
            tau = since_wake < wake_delay_s + 4.6 * wake_tau_s ? wake_tau_s
                : 1.0 / (2.0 * PI * bandwidth_hz);
        end

        if (target > swing_high_v) target = swing_high_v;
        if (target < swing_low_v && PD === 1'b0) target = swing_low_v;

        step = (target - out_v) * (1.0 - $exp(-STEP_NS * 1e-9 / tau));
        if (PD === 1'b0 && step > slew_v_per_s * STEP_NS * 1e-9) step = slew_v_per_s * STEP_NS * 1e-9;
        if (PD === 1'b0 && step < -slew_v_per_s * STEP_NS * 1e-9) step = -slew_v_per_s * STEP_NS * 1e-9;
        out_v = out_v + step;
    end

    // Comparator
    initial CMP = 1'b0;
    always @(posedge CMPCLK) begin
        logic decision;
        decision = out_v - VREF > cmp_offset_v;
        CMP <= #(cmp_delay_s * 1e9) decision;
    end

    // Parameter file
    // One "name = value" a line, and lines starting with # are comments. An unknown name
    // stops the run, so that a misspelt parameter never leaves its default in place. The
    // names are compared in an if chain, because Icarus matches a case on a string variable
    // wrongly and without an error.
    task automatic load(input string path);
        int file, count;
        string line, name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sense_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            count = $sscanf(line, "%s = %f", name, value);
            if (count != 2) $fatal(1, "sense_model: unreadable line in %s: %s", path, line);
            if (name == "ratio_p") ratio_p = value;
            else if (name == "ratio_n") ratio_n = value;
            else if (name == "ratio_cal_p") ratio_cal_p = value;
            else if (name == "ratio_cal_n") ratio_cal_n = value;
            else if (name == "gain_ota") gain_ota = value;
            else if (name == "offset_v") offset_v = value;
            else if (name == "weight0_v") weight_v[0] = value;
            else if (name == "weight1_v") weight_v[1] = value;
            else if (name == "weight2_v") weight_v[2] = value;
            else if (name == "weight3_v") weight_v[3] = value;
            else if (name == "weight4_v") weight_v[4] = value;
            else if (name == "weight5_v") weight_v[5] = value;
            else if (name == "weight_half_v") weight_half_v = value;
            else if (name == "tap_offset_v") tap_offset_v = value;
            else if (name == "bandwidth_hz") bandwidth_hz = value;
            else if (name == "slew_v_per_s") slew_v_per_s = value;
            else if (name == "wake_delay_s") wake_delay_s = value;
            else if (name == "wake_tau_s") wake_tau_s = value;
            else if (name == "swing_low_v") swing_low_v = value;
            else if (name == "swing_high_v") swing_high_v = value;
            else if (name == "pd_tau_s") pd_tau_s = value;
            else if (name == "open_delay_s") open_delay_s = value;
            else if (name == "cmp_offset_v") cmp_offset_v = value;
            else if (name == "cmp_delay_s") cmp_delay_s = value;
            else $fatal(1, "sense_model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path)) load(path);
    end

endmodule
