// Parameters of the real-number model
`timescale 1ns / 1ps

package model_parameters;

    localparam int FINE_COMPARATORS = 33;
    localparam int COARSE_COMPARATORS = 15;
    localparam int TRIM_CODES = 32;
    localparam int SCALARS = 11;

    // Latches follow a strobe after about a comparator's decision time (0.5 to 0.9 ns on transistors)
    localparam real DECISION_NS = 1.0;

    real lsb_mv;
    real temp_c;
    real zc_error[0:FINE_COMPARATORS - 1];
    real core_gain;
    real coarse_error[0:COARSE_COMPARATORS - 1];
    real coarse_gain;
    real trim_shift[0:TRIM_CODES - 1];
    real comparator_offset_sigma_mv;
    real comparator_offset_mean_mv;
    real comparator_noise_uv;
    real sampling_noise_uv;
    real sample_delay_ns;
    real channel_skew_sigma_ps;
    real channel_gain_sigma;

    // Store one value under its name, or return 0 for an unknown name
    function automatic bit store(input string name, input real value);
        int index;
        if ($sscanf(name, "zc_error_%d", index) == 1 && index >= 0 && index < FINE_COMPARATORS) begin
            zc_error[index] = value;
            return 1;
        end
        if ($sscanf(name, "coarse_error_%d", index) == 1 && index >= 0 && index < COARSE_COMPARATORS) begin
            coarse_error[index] = value;
            return 1;
        end
        if ($sscanf(name, "trim_shift_%d", index) == 1 && index >= 0 && index < TRIM_CODES) begin
            trim_shift[index] = value;
            return 1;
        end
        if (name == "lsb_mv") lsb_mv = value;
        else if (name == "temp_c") temp_c = value;
        else if (name == "core_gain") core_gain = value;
        else if (name == "coarse_gain") coarse_gain = value;
        else if (name == "comparator_offset_sigma_mv") comparator_offset_sigma_mv = value;
        else if (name == "comparator_offset_mean_mv") comparator_offset_mean_mv = value;
        else if (name == "comparator_noise_uv") comparator_noise_uv = value;
        else if (name == "sampling_noise_uv") sampling_noise_uv = value;
        else if (name == "sample_delay_ns") sample_delay_ns = value;
        else if (name == "channel_skew_sigma_ps") channel_skew_sigma_ps = value;
        else if (name == "channel_gain_sigma") channel_gain_sigma = value;
        else return 0;
        return 1;
    endfunction

    // Read the parameter file, stopping at any line that is not a known name and a number
    task automatic load(input string path);
        int file, status, equals, count;
        string line, name, text;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
        count = 0;
        while ($fgets(line, file) != 0) begin
            // skip comments and blank lines
            status = $sscanf(line, "%s", name);
            if (status != 1 || name[0] == "#") continue;

            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=" && equals < 0) equals = i;
            if (equals < 1) $fatal(1, "model: %s: no 'name = value' in the line %s", path, line);
            text = line.substr(0, equals - 1);
            status = $sscanf(text, "%s", name);
            text = line.substr(equals + 1, line.len() - 1);
            status += $sscanf(text, "%f", value);
            if (status != 2) $fatal(1, "model: %s: cannot read the line %s", path, line);
            if (!store(name, value)) $fatal(1, "model: %s: unknown name %s", path, name);
            count++;
        end
        $fclose(file);

        // Require every name exactly once
        if (count != SCALARS + FINE_COMPARATORS + COARSE_COMPARATORS + TRIM_CODES)
            $fatal(1, "model: %s holds %0d values, not %0d", path, count,
                   SCALARS + FINE_COMPARATORS + COARSE_COMPARATORS + TRIM_CODES);
        if (core_gain <= 0 || coarse_gain <= 0 || lsb_mv <= 0)
            $fatal(1, "model: %s: the gains and the LSB must be positive", path);
    endtask

    // Seed of one random stream from a run's seed and a block's number. The blocks draw a unit normal
    // as $dist_normal(seed, 0, 1000000) scaled by 1e-6, because the system function returns integers.
    function automatic int stream_seed(input int seed, input int block);
        int x;
        x = seed * 32'h9e3779b1 + block * 32'h85ebca6b + 32'h27d4eb2f;
        repeat (3) begin
            x = x ^ (x >> 15);
            x = x * 32'h2c1b3c6d;
            x = x ^ (x >> 13);
        end
        return x;
    endfunction

endpackage
