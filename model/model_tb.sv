// ----------------------------------------------------------------------
// model_tb.sv   Conversion driver for the stage model
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

    logic       ck1      = 1'b0;
    logic       ck2      = 1'b0;
    logic       ck2d     = 1'b0;
    logic       rst_n    = 1'b0;
    logic       test_en  = 1'b0;
    logic [2:0] test_sel = 3'd0;
    real        vin      = 0.0;
    real        vref;
    logic [7:0] d;
    logic [5:0] t;
    logic [2:0] code;
    logic       phase;
    real        vres;
    logic [8:0] code9;
    logic [9:0] code10;
    logic [9:0] code10_nominal;

    stage_model stage (
        .ck1  (ck1),
        .ck2  (ck2),
        .ck2d (ck2d),
        .vin  (vin),
        .vref (vref),
        .d    (d),
        .t    (t),
        .vres (vres)
    );

    controller control (
        .ck1      (ck1),
        .rst_n    (rst_n),
        .t        (t),
        .test_en  (test_en),
        .test_sel (test_sel),
        .d        (d),
        .code     (code),
        .phase    (phase)
    );

    backend back_end (
        .ck2            (ck2),
        .ck2d           (ck2d),
        .vres           (vres),
        .vref           (vref),
        .d              (d),
        .code9          (code9),
        .code10         (code10),
        .code10_nominal (code10_nominal)
    );

    // ------------------------------------------------------------------
    // Clock edges (ns after CK1 rise)
    // ------------------------------------------------------------------

    real period;
    real ck1_fall;
    real ck2_rise;
    real ck2_fall;
    real ck2d_rise;
    real ck2d_fall;

    task automatic set_rate(input int rate);
        case (rate)
            10: begin
                period    = 100.0;
                ck1_fall  = 45.0;
                ck2_rise  = 48.0;
                ck2d_rise = 51.5;
                ck2_fall  = 97.0;
                ck2d_fall = 98.0;
            end
            20: begin
                period    = 50.0;
                ck1_fall  = 21.0;
                ck2_rise  = 24.0;
                ck2d_rise = 27.5;
                ck2_fall  = 47.0;
                ck2d_fall = 48.0;
            end
            default: begin
                $display("model_tb: rate %0d MS/s is neither 10 nor 20", rate);
                $fatal(1);
            end
        endcase
    endtask

    // One conversion of value, outputs read at the end of its period
    task automatic convert(input real value);
        vin = value;
        ck1 = 1'b1;
        #(ck1_fall) ck1 = 1'b0;
        #(ck2_rise - ck1_fall) ck2 = 1'b1;
        #(ck2d_rise - ck2_rise) ck2d = 1'b1;
        #(ck2_fall - ck2d_rise) ck2 = 1'b0;
        #(ck2d_fall - ck2_fall) ck2d = 1'b0;
        #(period - ck2d_fall);
    endtask

    // ------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------

    function automatic string text_argument(input string name);
        string value;
        if (!$value$plusargs({name, "=%s"}, value) || value == "") begin
            $display("model_tb: +%s= is missing", name);
            $fatal(1);
        end
        return value;
    endfunction

    function automatic real real_argument(input string name);
        string text;
        string rest;
        real   value;
        text = text_argument(name);
        if ($sscanf(text, "%f%s", value, rest) != 1) begin
            $display("model_tb: +%s=%s is not a number", name, text);
            $fatal(1);
        end
        return value;
    endfunction

    function automatic int int_argument(input string name);
        string text;
        text = text_argument(name);
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") begin
                $display("model_tb: +%s=%s is not a whole number", name, text);
                $fatal(1);
            end
        return text.atoi();
    endfunction

    function automatic int greatest_divisor(input int a, input int b);
        int r;
        while (b != 0) begin
            r = a % b;
            a = b;
            b = r;
        end
        return a;
    endfunction

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    string mode;
    string path;
    integer out;
    integer fd;
    real    value;
    real    values [$];
    int     points;
    int     samples;
    int     cycles;
    real    amplitude;
    real    span;

    initial begin
        mode = text_argument("mode");
        if ($test$plusargs("rate="))
            set_rate(int_argument("rate"));
        else
            set_rate(10);
        vref = real_argument("vref");
        if (!(vref > 0.0)) begin
            $display("model_tb: +vref=%g is not positive", vref);
            $fatal(1);
        end
        stage.load(text_argument("params"));
        if ($test$plusargs("weights="))
            back_end.load_weights(text_argument("weights"));

        // Inputs of the record
        if (mode == "residue") begin
            path = text_argument("inputs");
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $display("model_tb: cannot open %s", path);
                $fatal(1);
            end
            while ($fscanf(fd, "%f\n", value) == 1)
                values.push_back(value);
            if (!$feof(fd) || values.size() == 0) begin
                $display("model_tb: %s has an unreadable line or no inputs", path);
                $fatal(1);
            end
            $fclose(fd);
        end else if (mode == "ramp") begin
            points = int_argument("points");
            if (points < 2) begin
                $display("model_tb: +points=%0d is too few", points);
                $fatal(1);
            end
            // 1/32 beyond each end, so both end codes are reached with
            // a few percent of gain error
            span = vref * (1.0 + 1.0 / 32.0);
            for (int i = 0; i < points; i++)
                values.push_back(span * (2.0 * (i + 0.5) / points - 1.0));
        end else if (mode == "sine") begin
            samples   = int_argument("samples");
            cycles    = int_argument("cycles");
            amplitude = real_argument("amplitude");
            if (samples < 16 || cycles < 1 || 2 * cycles >= samples || cycles % 2 == 0
                    || greatest_divisor(samples, cycles) != 1) begin
                $display("model_tb: %0d cycles in %0d samples is not coherent (odd, prime to the samples, below half)",
                         cycles, samples);
                $fatal(1);
            end
            if (!(amplitude > 0.0)) begin
                $display("model_tb: +amplitude=%g is not positive", amplitude);
                $fatal(1);
            end
            for (int i = 0; i < samples; i++)
                values.push_back(amplitude * $sin(2.0 * 3.14159265358979323846 * cycles * i / samples));
        end else if (mode == "test") begin
            values.push_back(real_argument("vin"));
        end else begin
            $display("model_tb: +mode=%s is not residue, ramp, sine or test", mode);
            $fatal(1);
        end

        path = text_argument("out");
        out = $fopen(path, "w");
        if (out == 0) begin
            $display("model_tb: cannot write %s", path);
            $fatal(1);
        end

        // Warm-up with reset held for the first conversion
        convert(values[0]);
        rst_n = 1'b1;
        convert(values[0]);

        // Test mode: each unit in phase a, then in phase b. The phase
        // toggles at every CK1 rise and the warm-up ends in phase a, so one
        // more conversion puts the first unit on phase a.
        if (mode == "test") begin
            test_en = 1'b1;
            convert(values[0]);
            for (int unit = 0; unit < 8; unit++) begin
                test_sel = 3'(unit);
                convert(values[0]);
                $fwrite(out, "%0d %0d %.9e ", unit, phase, vres);
                convert(values[0]);
                $fdisplay(out, "%0d %.9e", phase, vres);
            end
            $fclose(out);
            $finish(0);
        end

        // One line a conversion
        foreach (values[i]) begin
            convert(values[i]);
            if (mode == "residue")
                $fdisplay(out, "%.9e %0d %.9e", values[i], code, vres);
            else if (mode == "ramp")
                $fdisplay(out, "%.9e %0d %0d", values[i], code10, code10_nominal);
            else
                $fdisplay(out, "%0d %.9e %0d", i, values[i], code10);
        end
        $fclose(out);
        $finish(0);
    end

endmodule
