// ----------------------------------------------------------------------
// backend.sv   Ideal 9-bit back end and 10-bit output
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module backend (
    input  logic       ck2,
    input  logic       ck2d,
    input  real        vres,
    input  real        vref,
    input  logic [7:0] d,
    output logic [8:0] code9,
    output logic [9:0] code10,
    output logic [9:0] code10_nominal
);

    // Unit weights in volts of residue, nominal (Vref) until loaded
    real weight [8];
    bit  measured = 1'b0;

    initial begin
        code9          = 9'd0;
        code10         = 10'd0;
        code10_nominal = 10'd0;
    end

    // Weight file, W_0 to W_7 one a line
    task automatic load_weights(input string path);
        integer fd;
        real    value;
        int     count;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("backend: cannot open %s", path);
            $fatal(1);
        end
        count = 0;
        while ($fscanf(fd, "%f\n", value) == 1) begin
            if (count == 8) begin
                $display("backend: more than 8 weights in %s", path);
                $fatal(1);
            end
            if (!(value > 0.0)) begin
                $display("backend: weight %0d in %s is %g, not a positive voltage", count, path, value);
                $fatal(1);
            end
            weight[count] = value;
            count++;
        end
        if (!$feof(fd) || count != 8) begin
            $display("backend: %s holds %0d readable weights, not 8", path, count);
            $fatal(1);
        end
        $fclose(fd);
        measured = 1'b1;
    endtask

    // Digital output D in back-end LSBs (Vref / 256 of residue)
    // Measured weights carry the stage's own gain error, so a calibrated
    // output stops a few codes short of 0 and 1023. D is not rescaled,
    // because a gain applied after the 9-bit back end moves transitions by
    // up to half a 10-bit LSB.
    function automatic real combined(input logic [7:0] bits, input int code, input bit nominal);
        real sum;
        real unit;
        sum = code - 255.5;
        for (int i = 0; i < 8; i++) begin
            unit = (nominal || !measured) ? vref : weight[i];
            sum += (bits[i] ? 1.0 : -1.0) * unit / 2.0 / (vref / 256.0);
        end
        return sum;
    endfunction

    function automatic logic [9:0] output_code(input real sum);
        real level;
        level = $floor(sum / 2.0 + 512.0);
        if (level < 0.0)
            return 10'd0;
        if (level > 1023.0)
            return 10'd1023;
        return 10'(int'(level));
    endfunction

    // Unit bits of this conversion
    logic [7:0] bits;
    always @(posedge ck2d)
        bits = d;

    // The residue is quantised at CK2D fall, 1 ns after the stage takes it
    // at CK2 fall, because the stage updates vres at that edge and reading
    // it there would race with the update.
    real position;
    int  code;
    always @(negedge ck2d) begin
        position = $floor((vres / vref + 1.0) * 256.0);
        code     = position < 0.0 ? 0 : position > 511.0 ? 511 : int'(position);
        code9          <= 9'(code);
        code10         <= output_code(combined(bits, code, 1'b0));
        code10_nominal <= output_code(combined(bits, code, 1'b1));
    end

endmodule
