// Parameter file of the real-number model, for a bench whose model instance is named model
// The model's own loader selects each name with a case on a string, which Icarus 13
// compiles so that every line sets ratio_p and no name is refused. The bench reads the
// file itself instead, in the model's format and with its names, and sets the variables.
task automatic load_params(input string path);
    int file, count;
    logic [8*32-1:0] raw;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "load_params: cannot open %s", path);
    while (!$feof(file)) begin
        count = $fscanf(file, "%s = %f\n", raw, value);
        if (count != 2) $fatal(1, "load_params: unreadable line in %s", path);
        name = string'(raw);
        if      (name == "ratio_p")       model.ratio_p = value;
        else if (name == "ratio_n")       model.ratio_n = value;
        else if (name == "ratio_cal_p")   model.ratio_cal_p = value;
        else if (name == "ratio_cal_n")   model.ratio_cal_n = value;
        else if (name == "gain_ota")      model.gain_ota = value;
        else if (name == "offset_v")      model.offset_v = value;
        else if (name == "weight0_v")     model.weight_v[0] = value;
        else if (name == "weight1_v")     model.weight_v[1] = value;
        else if (name == "weight2_v")     model.weight_v[2] = value;
        else if (name == "weight3_v")     model.weight_v[3] = value;
        else if (name == "weight4_v")     model.weight_v[4] = value;
        else if (name == "weight5_v")     model.weight_v[5] = value;
        else if (name == "weight_half_v") model.weight_half_v = value;
        else if (name == "bandwidth_hz")  model.bandwidth_hz = value;
        else if (name == "slew_v_per_s")  model.slew_v_per_s = value;
        else if (name == "wake_delay_s")  model.wake_delay_s = value;
        else if (name == "wake_tau_s")    model.wake_tau_s = value;
        else if (name == "swing_low_v")   model.swing_low_v = value;
        else if (name == "swing_high_v")  model.swing_high_v = value;
        else if (name == "pd_tau_s")      model.pd_tau_s = value;
        else if (name == "open_delay_s")  model.open_delay_s = value;
        else if (name == "cmp_offset_v")  model.cmp_offset_v = value;
        else if (name == "cmp_delay_s")   model.cmp_delay_s = value;
        else $fatal(1, "load_params: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
endtask
