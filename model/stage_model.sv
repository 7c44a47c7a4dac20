// ----------------------------------------------------------------------
// stage_model.sv   Real-number model of the first stage
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module stage_model (
    input  logic       ck1,
    input  logic       ck2,
    input  logic       ck2d,
    input  real        vin,
    input  real        vref,
    input  logic [7:0] d,
    output logic [5:0] t,
    output real        vres
);

    // Parameters, nominal until load() reads a file
    // They are set where declared, which happens before any initial block,
    // so a load() from the testbench at time zero is never overwritten.
    real cs_p [8]        = '{50e-15, 50e-15, 50e-15, 50e-15,      // sampling units, positive side (F)
                             50e-15, 50e-15, 50e-15, 50e-15};
    real cs_n [8]        = '{50e-15, 50e-15, 50e-15, 50e-15,      // sampling units, negative side (F)
                             50e-15, 50e-15, 50e-15, 50e-15};
    real cf_p            = 100e-15;  // feedback capacitor (F)
    real cf_n            = 100e-15;
    real beta            = 0.18;     // feedback factor Cf / summing-node total
    real ota_e1          = 0.0;      // OTA input error e(v) = e1 v + e2 v^2 + e3 v^3
    real ota_e2          = 0.0;
    real ota_e3          = 0.0;
    real tau             = 4e-9;     // closed-loop settling time constant (s)
    real slew            = 1e8;      // differential output slew rate (V/s)
    real tail            = 0.0;      // fraction of the step that settles with tail_tau
    real tail_tau        = 10e-9;    // time constant of the slow tail (s)
    real residue_offset  = 0.0;      // residue offset at the output (V)
    real comp_offset [6] = '{0.0, 0.0, 0.0,                      // comparator offsets, input-referred (V)
                             0.0, 0.0, 0.0};
    real noise_rms       = 0.0;      // sampled noise, input-referred (V rms)
    real input_point [7] = '{-0.7, -0.4, -0.2, 0.0, 0.2, 0.4, 0.7};  // inputs of the sampled-input error table (V)
    real input_error [7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};     // sampled-input error at each point (V)
    integer seed         = 1;

    initial begin
        t    = 6'b0;
        vres = 0.0;
    end

    // Parameter file, one "name value" pair a line
    // Icarus 13 compares strings wrongly in a case statement and reads
    // "cs_p3x" as cs_p3 with $sscanf, so names are matched with == and an
    // index must be one digit and nothing else.
    function automatic int indexed(input string name, input string prefix, input int count);
        byte digit;
        if (name.len() != prefix.len() + 1 || name.substr(0, prefix.len() - 1) != prefix)
            return -1;
        digit = name[prefix.len()];
        if (digit < "0" || digit >= "0" + count)
            return -1;
        return digit - "0";
    endfunction

    task automatic load(input string path);
        integer fd;
        string  name;
        real    value;
        int     count;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("stage_model: cannot open %s", path);
            $fatal(1);
        end
        count = 0;
        while ($fscanf(fd, "%s %f\n", name, value) == 2) begin
            count++;
            if      (indexed(name, "cs_p", 8) >= 0)        cs_p[indexed(name, "cs_p", 8)] = value;
            else if (indexed(name, "cs_n", 8) >= 0)        cs_n[indexed(name, "cs_n", 8)] = value;
            else if (indexed(name, "comp_offset", 6) >= 0) comp_offset[indexed(name, "comp_offset", 6)] = value;
            else if (indexed(name, "input_point", 7) >= 0) input_point[indexed(name, "input_point", 7)] = value;
            else if (indexed(name, "input_error", 7) >= 0) input_error[indexed(name, "input_error", 7)] = value;
            else if (name == "cf_p")                       cf_p = value;
            else if (name == "cf_n")                       cf_n = value;
            else if (name == "beta")                       beta = value;
            else if (name == "ota_e1")                     ota_e1 = value;
            else if (name == "ota_e2")                     ota_e2 = value;
            else if (name == "ota_e3")                     ota_e3 = value;
            else if (name == "tau")                        tau = value;
            else if (name == "slew")                       slew = value;
            else if (name == "tail")                       tail = value;
            else if (name == "tail_tau")                   tail_tau = value;
            else if (name == "residue_offset")             residue_offset = value;
            else if (name == "noise_rms")                  noise_rms = value;
            else if (name == "seed")                       seed = int'(value);
            else begin
                $display("stage_model: unknown parameter %s in %s", name, path);
                $fatal(1);
            end
        end
        if (!$feof(fd)) begin
            $display("stage_model: unreadable line in %s", path);
            $fatal(1);
        end
        if (count == 0) begin
            $display("stage_model: no parameters in %s", path);
            $fatal(1);
        end
        if (!(tau > 0.0) || !(slew > 0.0) || !(tail_tau > 0.0) || tail < 0.0 || !(tail < 1.0)) begin
            $display("stage_model: tau, slew or tail out of range in %s", path);
            $fatal(1);
        end
        for (int k = 1; k < 7; k++)
            if (input_point[k] <= input_point[k - 1]) begin
                $display("stage_model: input points do not rise in %s", path);
                $fatal(1);
            end
        $fclose(fd);
    endtask

    // Gain of unit i, the mean of its two sides' Cs / Cf
    function automatic real unit_gain(input int i);
        return 0.5 * (cs_p[i] / cf_p + cs_n[i] / cf_n);
    endfunction

    // Sampled-input error, linear between the table's points and held
    // beyond its ends. The points must rise.
    function automatic real sampled_error(input real v);
        if (v <= input_point[0])
            return input_error[0];
        for (int k = 1; k < 7; k++)
            if (v <= input_point[k])
                return input_error[k - 1] + (input_error[k] - input_error[k - 1])
                       * (v - input_point[k - 1]) / (input_point[k] - input_point[k - 1]);
        return input_error[6];
    endfunction

    function automatic real ota_error(input real v);
        return v * (ota_e1 + v * (ota_e2 + v * ota_e3));
    endfunction

    // Settled residue: charge balance with the OTA's static input error,
    // solved by fixed-point iteration (the error term is under 1 %)
    function automatic real settled(input real sample, input real reference, input logic [7:0] bits);
        real ideal;
        real v;
        real previous;
        ideal = residue_offset;
        for (int i = 0; i < 8; i++)
            ideal += unit_gain(i) * (sample - (bits[i] ? reference : -reference));
        // Stop once an iteration leaves v unchanged, because each function
        // call costs microseconds in Icarus and a ramp makes tens of
        // thousands of conversions.
        v = ideal;
        for (int n = 0; n < 20; n++) begin
            previous = v;
            v = ideal - ota_error(v) / beta;
            if (v == previous)
                break;
        end
        return v;
    endfunction

    // Slewing, then a single-pole approach, from a reset output
    function automatic real slewed(input real target, input real window);
        real limit;
        real slewing;
        limit = slew * tau;
        if (target > -limit && target < limit)
            return target * (1.0 - $exp(-window / tau));
        slewing = ((target > 0.0 ? target : -target) - limit) / slew;
        if (window <= slewing)
            return (target > 0.0 ? slew : -slew) * window;
        return target - (target > 0.0 ? limit : -limit) * $exp(-(window - slewing) / tau);
    endfunction

    // The tail fraction of the step settles on its own, with tail_tau
    function automatic real amplified(input real target, input real window);
        if (window <= 0.0)
            return 0.0;
        return slewed(target * (1.0 - tail), window) + target * tail * (1.0 - $exp(-window / tail_tau));
    endfunction

    // Sampling instant
    real sample;
    always @(negedge ck1)
        sample = vin + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;

    // Latches, thresholds at -5/8 to +5/8 of Vref
    always @(posedge ck2)
        for (int j = 0; j < 6; j++)
            t[j] <= (sample > vref * (2 * j - 5) / 8.0 + comp_offset[j]);

    // Amplify from CK2D rise, residue held at CK2 fall
    realtime amplify_start;
    real     target;
    always @(posedge ck2d) begin
        amplify_start = $realtime;
        target = settled(sample + sampled_error(sample), vref, d);
    end
    always @(negedge ck2)
        vres = amplified(target, ($realtime - amplify_start) * 1e-9);

endmodule
