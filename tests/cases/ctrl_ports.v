module suil_ctrl (bias_en,
    bias_en_b,
    en,
    code,
    sel,
    sel_b);
 output bias_en;
 output bias_en_b;
 input en;
 input [4:0] code;
 output [4:0] sel;
 output [3:0] sel_b;

 wire net1;
 wire \gate[0] ;

 sg13g2_buf_2 input1 (.A(en),
    .X(net1));
 sg13g2_inv_1 _00_ (.Y(bias_en_b),
    .A(net1));
 sg13g2_buf_1 output1 (.A(net1),
    .X(bias_en));
 sg13g2_and2_1 _01_ (.A(net1),
    .B(code[0]),
    .X(\gate[0] ));
 sg13g2_buf_1 output2 (.A(\gate[0] ),
    .X(sel[0]));
 sg13g2_and2_1 _02_ (.A(net1),
    .B(code[1]),
    .X(sel[1]));
 sg13g2_and2_1 _03_ (.A(net1),
    .B(code[2]),
    .X(sel[2]));
 sg13g2_and2_1 _04_ (.A(net1),
    .B(code[3]),
    .X(sel[3]));
 sg13g2_and2_1 _05_ (.A(net1),
    .B(code[4]),
    .X(sel[4]));
 sg13g2_nand2_1 _06_ (.Y(sel_b[0]),
    .A(net1),
    .B(code[0]));
 sg13g2_nand2_1 _07_ (.Y(sel_b[1]),
    .A(net1),
    .B(code[1]));
 sg13g2_nand2_1 _08_ (.Y(sel_b[2]),
    .A(net1),
    .B(code[2]));
 sg13g2_nand2_1 _09_ (.Y(sel_b[3]),
    .A(net1),
    .B(code[3]));
 sg13g2_nand2_1 _10_ (.Y(sel[4]),
    .A(net1),
    .B(code[4]));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_2 ();
endmodule
