// ----------------------------------------------------------------------
// logic_reset_tb.sv   Controller outputs known after reset
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset_tb;

    logic       ck1      = 1'bx;
    logic       rst_n    = 1'bx;
    logic [5:0] t        = 6'bx;
    logic       test_en  = 1'bx;
    logic [2:0] test_sel = 3'bx;
    logic [7:0] d;
    logic [2:0] code;
    logic       phase;

    controller dut (
        .ck1(ck1), .rst_n(rst_n), .t(t), .test_en(test_en),
        .test_sel(test_sel), .d(d), .code(code), .phase(phase)
    );

    integer unknown_outputs = 0;
    integer checks          = 0;

    // Count the bits in mask that are x or z
    task automatic count_unknown(input string state, input logic [11:0] mask);
        logic [11:0] outputs;
        integer      count;
        outputs = {d, code, phase};
        count   = 0;
        for (int i = 0; i < 12; i++)
            if (mask[i] && outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        checks++;
        unknown_outputs += count;
        $display("state %-28s d %b code %b phase %b unknown %0d", state, d, code, phase, count);
    endtask

    // ------------------------------------------------------------------
    // States a conversion can start from
    // ------------------------------------------------------------------
    // Only phase is defined by reset alone. The unit bits and the code also
    // need test_en, then t in normal mode, or test_sel in test mode. Every
    // other input stays x in each state.

    localparam logic [11:0] PHASE = 12'b0000_0000_0001;
    localparam logic [11:0] ALL   = 12'b1111_1111_1111;

    task automatic clock_edge;
        ck1 = 1'b1;
        #45 ck1 = 1'b0;
        #55;
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #1  count_unknown("reset, clock unknown", PHASE);

        ck1 = 1'b0;
        #9  count_unknown("reset, clock low", PHASE);

        // Normal mode, test_sel unknown
        test_en = 1'b0;
        for (int pattern = 0; pattern < 7; pattern++) begin
            t = 6'b11_1111 >> (6 - pattern);
            #1 count_unknown($sformatf("normal, t %b", t), ALL);
        end
        clock_edge();
        count_unknown("normal, after CK1", ALL);

        // Test mode, t unknown
        t = 6'bx;
        test_en = 1'b1;
        for (int unit = 0; unit < 8; unit++) begin
            test_sel = 3'(unit);
            #1 count_unknown($sformatf("test, unit %0d", unit), ALL);
            clock_edge();
            count_unknown($sformatf("test, unit %0d after CK1", unit), ALL);
        end

        $display("result unknown_outputs %0d checks %0d", unknown_outputs, checks);
        $finish;
    end

endmodule
