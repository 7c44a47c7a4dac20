// ----------------------------------------------------------------------
// logic_tb.sv   Controller around the stage model, self-checking
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

    // ------------------------------------------------------------------
    // Stage, controller and clocks
    // ------------------------------------------------------------------

    localparam real VREF      = 0.8;
    localparam real TEST_VIN  = 0.1;
    localparam real TOLERANCE = 0.1e-3;   // residue and weight (V)

    logic       ck1      = 1'b0;
    logic       ck2      = 1'b0;
    logic       ck2d     = 1'b0;
    logic       rst_n    = 1'b1;
    logic       test_en  = 1'b0;
    logic [2:0] test_sel = 3'd0;
    real        vin      = 0.0;
    real        vref     = VREF;

    logic [5:0] t_nominal;
    logic [5:0] t_spread;
    logic [5:0] t_forced = 6'b0;
    logic       forcing  = 1'b0;
    logic [5:0] t;
    logic [7:0] d;
    logic [2:0] code;
    logic       phase;
    real        vres_nominal;
    real        vres_spread;

    // The comparators of the nominal model drive the controller, unless a
    // pattern (bubbles included) is forced in their place
    assign t = forcing ? t_forced : t_nominal;

    stage_model nominal (
        .ck1(ck1), .ck2(ck2), .ck2d(ck2d), .vin(vin), .vref(vref),
        .d(d), .t(t_nominal), .vres(vres_nominal)
    );

    // Units of unequal size, so that a weight names its unit
    stage_model spread (
        .ck1(ck1), .ck2(ck2), .ck2d(ck2d), .vin(vin), .vref(vref),
        .d(d), .t(t_spread), .vres(vres_spread)
    );

    controller dut (
        .ck1(ck1), .rst_n(rst_n), .t(t), .test_en(test_en),
        .test_sel(test_sel), .d(d), .code(code), .phase(phase)
    );

    // ------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------

    integer failures      = 0;
    integer checks        = 0;
    integer conversions   = 0;
    integer since_reset   = 0;
    logic   [6:0] codes_seen = 7'b0;
    logic   [7:0] weighed    = 8'b0;

    // Fixed units of the last test-mode conversion
    logic       fixed_valid = 1'b0;
    logic [2:0] fixed_sel;
    logic [7:0] fixed_units;

    // Previous conversion, for the weight
    logic       held_valid = 1'b0;
    logic [2:0] held_sel;
    logic       held_phase;
    real        held_vin;
    real        held_vres;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL conversion %0d: %s", conversions, message);
    endtask

    task automatic check(input logic condition, input string message);
        checks++;
        if (!condition)
            fail(message);
    endtask

    function automatic integer ones(input logic [7:0] bits);
        integer count;
        count = 0;
        for (int i = 0; i < 8; i++)
            count += (bits[i] === 1'b1);
        return count;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ------------------------------------------------------------------
    // Checks before CK2D rises and after CK2 falls
    // ------------------------------------------------------------------

    task automatic check_bits;
        logic       expected_phase;
        logic [7:0] others;
        integer     high;

        // Phase a on the first conversion after reset, then alternating
        expected_phase = (since_reset % 2 == 0);
        high = ones(d);

        // Reduction XOR, because Icarus gives $isunknown of a concatenation
        // as 1 inside an automatic task
        check((^{d, code, phase}) !== 1'bx,
              $sformatf("unknown output d %b code %b phase %b", d, code, phase));
        check(phase === expected_phase,
              $sformatf("phase %b, expected %b", phase, expected_phase));
        check(code === 3'(high - 1),
              $sformatf("code %0d with %0d units high (d %b)", code, high, d));

        if (!test_en) begin
            check(d === {1'b1, t, 1'b0},
                  $sformatf("normal mode d %b from t %b", d, t));
            fixed_valid = 1'b0;
        end else begin
            others = d;
            others[test_sel] = 1'b0;
            check(d[test_sel] === expected_phase,
                  $sformatf("test unit %0d is %b on phase %s", test_sel,
                            d[test_sel], expected_phase ? "b" : "a"));
            check(ones(others) == 4,
                  $sformatf("%0d of the other units high (d %b, test_sel %0d)",
                            ones(others), d, test_sel));
            if (fixed_valid && fixed_sel == test_sel)
                check(others === fixed_units,
                      $sformatf("fixed units moved from %b to %b (test_sel %0d)",
                                fixed_units, others, test_sel));
            fixed_valid = 1'b1;
            fixed_sel   = test_sel;
            fixed_units = others;
        end
    endtask

    task automatic check_residue;
        logic expected_phase;
        real  ideal;
        real  expected_weight;
        real  weight;

        expected_phase = (since_reset % 2 == 0);
        ideal = 4.0 * vin - (real'(code) - 3.0) * vref;
        check(magnitude(vres_nominal - ideal) <= TOLERANCE,
              $sformatf("residue %.6f V at vin %.4f V and code %0d, expected %.6f V",
                        vres_nominal, vin, code, ideal));
        if (!test_en && !forcing && code <= 6)
            codes_seen[code] = 1'b1;

        // Weight of unit test_sel, b after a at the same input
        if (test_en && held_valid && held_sel == test_sel && held_phase == 1'b0
                && expected_phase == 1'b1 && held_vin == TEST_VIN && vin == TEST_VIN) begin
            weighed[test_sel] = 1'b1;
            weight = vres_spread - held_vres;
            expected_weight = -2.0 * vref * spread.unit_gain(test_sel);
            check(magnitude(weight - expected_weight) <= TOLERANCE,
                  $sformatf("weight of unit %0d is %.6f V, model's own %.6f V",
                            test_sel, weight, expected_weight));
        end

        held_valid = test_en;
        held_sel   = test_sel;
        held_phase = expected_phase;
        held_vin   = vin;
        held_vres  = vres_spread;
    endtask

    // ------------------------------------------------------------------
    // One conversion at 10 MS/s
    // ------------------------------------------------------------------

    task automatic convert(input real input_volts);
        vin = input_volts;
        ck1 = 1'b1;
        if (rst_n)
            since_reset++;
        #45.0 ck1  = 1'b0;
        #3.0  ck2  = 1'b1;
        #2.0  check_bits();
        #1.5  ck2d = 1'b1;
        #45.5 ck2  = 1'b0;
        #1.0  ck2d = 1'b0;
        #1.0  check_residue();
        #1.0;
        conversions++;
    endtask

    // Between conversions, with CK1 low
    task automatic reset_controller;
        rst_n = 1'b0;
        #0.4 rst_n = 1'b1;
        since_reset = 0;
        fixed_valid = 1'b0;
        held_valid  = 1'b0;
        #0.1;
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    initial begin
        // Units of 46 fF to 53 fF, set once the model's own initial block
        // has run
        #1;
        for (int i = 0; i < 8; i++) begin
            spread.cs_p[i] = (46.0 + i) * 1e-15;
            spread.cs_n[i] = (46.0 + i) * 1e-15;
        end
        #1 reset_controller();

        // Normal conversions over full scale
        test_en = 1'b0;
        for (int k = 0; k <= 160; k++)
            convert(-0.8 + 0.01 * k);
        for (int c = 0; c < 7; c++)
            check(codes_seen[c], $sformatf("code %0d never seen over full scale", c));

        // Every comparator pattern, bubbles included, at an input that
        // keeps the residue in range
        forcing = 1'b1;
        for (int pattern = 0; pattern < 64; pattern++) begin
            t_forced = 6'(pattern);
            convert(0.2 * ($countones(t_forced) - 3) + 0.05);
        end
        forcing = 1'b0;

        // Test mode, each unit from reset: a, b, a, b
        for (int unit = 0; unit < 8; unit++) begin
            reset_controller();
            test_en  = 1'b1;
            test_sel = 3'(unit);
            for (int n = 0; n < 4; n++)
                convert(TEST_VIN);
        end
        for (int unit = 0; unit < 8; unit++)
            check(weighed[unit], $sformatf("no weight measured for unit %0d", unit));

        // Settings changed between conversions. Test-mode inputs of 0.05 V
        // and 0.2 V give other comparator codes, which must be ignored.
        reset_controller();
        test_en = 1'b1;  test_sel = 3'd2;  convert(TEST_VIN);
        test_sel = 3'd5;                   convert(TEST_VIN);
        test_en = 1'b0;                    convert(0.35);
        test_en = 1'b1;  test_sel = 3'd0;  convert(0.05);
        test_sel = 3'd7;                   convert(0.2);
        test_en = 1'b0;                    convert(-0.35);
        test_en = 1'b1;  test_sel = 3'd4;  convert(0.05);
        reset_controller();
        test_sel = 3'd3;                   convert(0.2);
        test_sel = 3'd6;                   convert(TEST_VIN);
        test_sel = 3'd1;                   convert(TEST_VIN);
        test_en = 1'b0;  test_sel = 3'd1;  convert(-0.65);

        $display("result failures %0d checks %0d conversions %0d", failures, checks, conversions);
        $finish;
    end

endmodule
