// SUIL control logic

module suil_ctrl (
    input  logic       en,
    input  logic [4:0] code,
    output logic [4:0] sel,
    output logic [4:0] sel_b,
    output logic       bias_en,
    output logic       bias_en_b
);

    // Gate the code by en, so a low en leaves the DAC's tree on leaf 0
    assign sel       = code & {5{en}};
    assign sel_b     = ~sel;
    assign bias_en   = en;
    assign bias_en_b = ~en;

endmodule
