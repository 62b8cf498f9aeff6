// SUIL control logic testbench

`timescale 1ns / 1ps

module suil_ctrl_tb;

    localparam int CODES = 32;
    localparam int OUTPUT_BITS = 12;

    logic       en;
    logic [4:0] code;
    logic [4:0] sel;
    logic [4:0] sel_b;
    logic       bias_en;
    logic       bias_en_b;

    int failures = 0;
    int unknowns = 0;

    suil_ctrl dut (
        .en(en),
        .code(code),
        .sel(sel),
        .sel_b(sel_b),
        .bias_en(bias_en),
        .bias_en_b(bias_en_b)
    );

    // Outputs packed as {bias_en, bias_en_b, sel, sel_b}
    function automatic logic [OUTPUT_BITS-1:0] expected(input logic enable, input logic [4:0] value);
        logic [4:0] select;
        select = enable ? value : 5'b00000;
        return {enable, ~enable, select, ~select};
    endfunction

    function automatic string bit_name(input int index);
        if (index == 11) return "bias_en";
        if (index == 10) return "bias_en_b";
        if (index >= 5) return $sformatf("sel[%0d]", index - 5);
        return $sformatf("sel_b[%0d]", index);
    endfunction

    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {bias_en, bias_en_b, sel, sel_b};
    endfunction

    // Check one enable and code against the function
    task automatic check_vector(input logic enable, input logic [4:0] value);
        logic [OUTPUT_BITS-1:0] want;
        logic [OUTPUT_BITS-1:0] got;
        en = enable;
        code = value;
        #1;
        want = expected(enable, value);
        got = outputs();
        if (got !== want) begin
            failures++;
            $display("FAIL en=%b code=%b: bias_en=%b bias_en_b=%b sel=%b sel_b=%b, expected %b %b %b %b",
                     enable, value, bias_en, bias_en_b, sel, sel_b,
                     want[11], want[10], want[9:5], want[4:0]);
        end
    endtask

    // Hold en low with the code unknown, and count each output bit that is unknown or not at rest
    task automatic check_rest(input logic [4:0] value);
        logic [OUTPUT_BITS-1:0] want;
        logic [OUTPUT_BITS-1:0] got;
        en = 1'b0;
        code = value;
        #1;
        want = expected(1'b0, 5'b00000);
        got = outputs();
        for (int index = OUTPUT_BITS - 1; index >= 0; index--) begin
            if (got[index] === 1'bx || got[index] === 1'bz) begin
                unknowns++;
                $display("UNKNOWN en=0 code=%b: %s is %b", value, bit_name(index), got[index]);
            end else if (got[index] !== want[index]) begin
                failures++;
                $display("FAIL en=0 code=%b: %s is %b, expected %b",
                         value, bit_name(index), got[index], want[index]);
            end
        end
    endtask

    initial begin
        $display("testbench: reset test, en low, code 5'bx");
        check_rest(5'bxxxxx);
        $display("testbench: reset test, en low, code 5'bz");
        check_rest(5'bzzzzz);

        for (int enable = 0; enable < 2; enable++) begin
            $display("testbench: en=%0d over %0d codes", enable, CODES);
            for (int value = 0; value < CODES; value++)
                check_vector(enable[0], value[4:0]);
        end

        $display("testbench: reset test again after en falls, code 5'bx");
        check_rest(5'bxxxxx);

        $display("summary: failures %0d unknowns %0d", failures, unknowns);
    end

endmodule
