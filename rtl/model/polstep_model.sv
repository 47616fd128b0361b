`timescale 1ns / 1ps

// Real-number model of the analog chain: the SHA, six 1.5-bit MDACs and the 2-bit flash,
// with every decision shown to polstep_dec in the window and with the delay of the macro.
// Each stage follows equations (9) to (12) of "Design of an 8-bit Pipelined ADC with Lower
// than 0.5 LSB DNL and INL without Calibration" (section III C), with its output settling
// from zero over t_settle, first slewing and then exponentially. We read every parameter
// from the file given by +params=FILE, and draw noise and garbage bits from +seed=N.
module polstep_model (
    input  logic        clk,
    input  logic        pd,
    input  real         vin,
    output logic [11:0] stage_bits,
    output logic [2:0]  flash_bits
);

    localparam realtime DECISION_DELAY = 20ns;
    localparam int STAGES = 6;
    localparam int STAGE_PARAMS = 8;
    localparam int FIRST_STAGE_PARAM = 8;
    localparam int FIRST_FLASH_PARAM = FIRST_STAGE_PARAM + STAGES * STAGE_PARAMS;
    localparam int PARAMS = FIRST_FLASH_PARAM + 3;

    // Parameters
    real vref, t_settle, analog_wake;
    real sha_gain, sha_offset, sha_tau, sha_slew, sha_noise;
    real ratio [1:STAGES];            // Cs/Cf
    real gain [1:STAGES];             // 1 - 2/a - Cp/(a Cf)
    real offset [1:STAGES];
    real tau [1:STAGES];
    real slew [1:STAGES];
    real noise [1:STAGES];
    real threshold_low [1:STAGES];
    real threshold_high [1:STAGES];
    real flash_threshold [0:2];

    string names [0:PARAMS-1];
    real   values [0:PARAMS-1];
    bit    seen [0:PARAMS-1];

    function automatic string stage_param(input int stage, input int index);
        string suffix [0:STAGE_PARAMS-1] = '{"ratio", "gain", "offset", "tau", "slew", "noise",
                                            "threshold_low", "threshold_high"};
        return $sformatf("mdac%0d_%s", stage, suffix[index]);
    endfunction

    task automatic name_params();
        string globals [0:FIRST_STAGE_PARAM-1] = '{"vref", "t_settle", "analog_wake", "sha_gain",
                                                  "sha_offset", "sha_tau", "sha_slew", "sha_noise"};
        for (int i = 0; i < FIRST_STAGE_PARAM; i++)
            names[i] = globals[i];
        for (int stage = 1; stage <= STAGES; stage++)
            for (int index = 0; index < STAGE_PARAMS; index++)
                names[FIRST_STAGE_PARAM + (stage - 1) * STAGE_PARAMS + index] = stage_param(stage, index);
        names[FIRST_FLASH_PARAM]     = "flash_threshold_low";
        names[FIRST_FLASH_PARAM + 1] = "flash_threshold_mid";
        names[FIRST_FLASH_PARAM + 2] = "flash_threshold_high";
    endtask

    // Parameter file
    // Every line is "name value" with an optional # comment. An unknown, repeated,
    // missing or unparsable name stops the run with a non-zero exit.
    task automatic read_params(input string path);
        int    file;
        int    line_number = 0;
        int    fields;
        int    found;
        string line, text, name, rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "polstep_model: cannot open parameter file %s", path);

        while ($fgets(line, file)) begin
            line_number++;
            text = "";
            for (int i = 0; i < line.len() && line[i] != "#"; i++)
                text = {text, line.substr(i, i)};
            name = "";
            rest = "";
            fields = $sscanf(text, "%s %f %s", name, value, rest);
            if (fields <= 0 || name == "")
                continue;
            if (fields != 2)
                $fatal(1, "polstep_model: %s line %0d is not 'name value': %s", path, line_number, line);

            found = -1;
            for (int i = 0; i < PARAMS; i++)
                if (names[i] == name)
                    found = i;
            if (found < 0)
                $fatal(1, "polstep_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[found])
                $fatal(1, "polstep_model: %s line %0d: %s given twice", path, line_number, name);
            seen[found] = 1'b1;
            values[found] = value;
        end
        $fclose(file);

        for (int i = 0; i < PARAMS; i++)
            if (!seen[i])
                $fatal(1, "polstep_model: %s lacks parameter %s", path, names[i]);
    endtask

    task automatic take_params();
        vref        = values[0];
        t_settle    = values[1];
        analog_wake = values[2];
        sha_gain    = values[3];
        sha_offset  = values[4];
        sha_tau     = values[5];
        sha_slew    = values[6];
        sha_noise   = values[7];
        for (int stage = 1; stage <= STAGES; stage++) begin
            int base = FIRST_STAGE_PARAM + (stage - 1) * STAGE_PARAMS;
            ratio[stage]          = values[base];
            gain[stage]           = values[base + 1];
            offset[stage]         = values[base + 2];
            tau[stage]            = values[base + 3];
            slew[stage]           = values[base + 4];
            noise[stage]          = values[base + 5];
            threshold_low[stage]  = values[base + 6];
            threshold_high[stage] = values[base + 7];
        end
        for (int i = 0; i < 3; i++)
            flash_threshold[i] = values[FIRST_FLASH_PARAM + i];

        if (vref <= 0.0 || t_settle <= 0.0 || analog_wake < 0.0)
            $fatal(1, "polstep_model: vref and t_settle must be positive, analog_wake not negative");
        if (sha_tau <= 0.0 || sha_slew <= 0.0 || sha_noise < 0.0)
            $fatal(1, "polstep_model: sha_tau and sha_slew must be positive, sha_noise not negative");
        for (int stage = 1; stage <= STAGES; stage++)
            if (tau[stage] <= 0.0 || slew[stage] <= 0.0 || noise[stage] < 0.0)
                $fatal(1, "polstep_model: mdac%0d tau and slew must be positive, noise not negative", stage);
    endtask

    // Seeds and options
    int  noise_seed = 1;
    int  garbage_seed;
    bit  noise_on = 1'b1;

    initial begin
        string path;
        int    option;
        name_params();
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "polstep_model: no +params=FILE");
        read_params(path);
        take_params();
        if ($value$plusargs("seed=%d", option))
            noise_seed = option;
        if ($value$plusargs("noise=%d", option))
            noise_on = option != 0;
        garbage_seed = noise_seed ^ 32'h5a5a_1234;
    end

    // Random sources
    // The uniform draw never returns 0 or 1, so the logarithm below stays finite.
    function automatic real uniform();
        return ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian(input real rms);
        if (!noise_on || rms == 0.0)
            return 0.0;
        return rms * $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    function automatic logic [1:0] garbage2();
        return 2'($random(garbage_seed));
    endfunction

    // Settling
    // The output starts from zero and slews while the linear rate |target - v| / tau
    // would exceed the slew rate, then settles exponentially until t_settle.
    function automatic real settle(input real target, input real time_constant, input real rate);
        real size = target < 0.0 ? -target : target;
        real sign = target < 0.0 ? -1.0 : 1.0;
        real knee = rate * time_constant;
        real slewing;
        if (size <= knee)
            return target * (1.0 - $exp(-t_settle / time_constant));
        slewing = (size - knee) / rate;
        if (t_settle <= slewing)
            return sign * rate * t_settle;
        return sign * (size - knee * $exp(-(t_settle - slewing) / time_constant));
    endfunction

    // Analog wake-up
    // Until analog_wake after pd falls the bias and OTAs are not settled, so every
    // sample taken or amplified before then, or in power-down, is garbage.
    realtime release_time = 0;

    always @(negedge pd)
        release_time = $realtime;

    function automatic bit awake();
        return pd === 1'b0 && ($realtime - release_time) * 1e-9 >= analog_wake;
    endfunction

    // Pipeline state
    real        sha_out;
    bit         sha_good = 1'b0;
    real        stage_out [1:STAGES];
    bit         stage_good [1:STAGES];
    logic [1:0] decision [1:STAGES];
    logic [2:0] flash_decision;
    bit         flash_good = 1'b0;

    initial
        for (int stage = 1; stage <= STAGES; stage++)
            stage_good[stage] = 1'b0;

    // SHA, equation (12)
    task automatic hold();
        real sampled = vin + gaussian(sha_noise);
        sha_good = awake();
        sha_out = sha_good ? settle(sha_gain * (sampled + sha_offset), sha_tau, sha_slew)
                           : vref * (2.0 * uniform() - 1.0);
    endtask

    // MDAC, equations (9) to (11)
    task automatic amplify(input int stage, input real stage_in, input bit good_in);
        real sampled = stage_in + gaussian(noise[stage]);
        logic low = sampled > threshold_low[stage];
        logic high = sampled > threshold_high[stage];
        int d = int'(low) + int'(high) - 1;
        real target = gain[stage] * ((1.0 + ratio[stage]) * (sampled + offset[stage])
                                     - ratio[stage] * d * vref);
        stage_good[stage] = good_in && awake();
        if (stage_good[stage]) begin
            decision[stage] = {high, low};
            stage_out[stage] = settle(target, tau[stage], slew[stage]);
        end else begin
            decision[stage] = garbage2();
            stage_out[stage] = vref * (2.0 * uniform() - 1.0);
        end
    endtask

    // Flash, sampled during the amplify phase of stage 6
    task automatic flash();
        real flash_in = stage_out[STAGES];
        flash_good = stage_good[STAGES] && awake();
        for (int i = 0; i < 3; i++)
            flash_decision[i] = flash_good ? flash_in > flash_threshold[i] : 1'($random(garbage_seed));
    endtask

    // p1: stages 1, 3, 5 amplify and the flash decides
    always @(posedge clk) begin
        flash();
        amplify(5, stage_out[4], stage_good[4]);
        amplify(3, stage_out[2], stage_good[2]);
        amplify(1, sha_out, sha_good);
        #(DECISION_DELAY);
        for (int stage = 1; stage <= STAGES; stage++)
            stage_bits[2*stage-2 +: 2] = (stage % 2 && pd === 1'b0) ? decision[stage] : garbage2();
        flash_bits = pd === 1'b0 ? flash_decision : 3'($random(garbage_seed));
    end

    // p2: the SHA holds and stages 2, 4, 6 amplify
    always @(negedge clk) begin
        amplify(6, stage_out[5], stage_good[5]);
        amplify(4, stage_out[3], stage_good[3]);
        amplify(2, stage_out[1], stage_good[1]);
        hold();
        #(DECISION_DELAY);
        for (int stage = 1; stage <= STAGES; stage++)
            stage_bits[2*stage-2 +: 2] = (stage % 2 == 0 && pd === 1'b0) ? decision[stage] : garbage2();
        flash_bits = 3'($random(garbage_seed));
    end

endmodule
