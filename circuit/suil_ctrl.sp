* SUIL control gating

.subckt suil_ctrl en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 bias_en bias_en_b vdd vss

* Bias enable and its complement
Xenb bias_en_b en vdd vss sg13g2_inv_1
Xen bias_en bias_en_b vdd vss sg13g2_inv_1

* Code gated by en, so a low en selects leaf 0
Xnand0 selb0 code0 en vdd vss sg13g2_nand2_1
Xnand1 selb1 code1 en vdd vss sg13g2_nand2_1
Xnand2 selb2 code2 en vdd vss sg13g2_nand2_1
Xnand3 selb3 code3 en vdd vss sg13g2_nand2_1
Xnand4 selb4 code4 en vdd vss sg13g2_nand2_1

* True selects
Xinv0 sel0 selb0 vdd vss sg13g2_inv_1
Xinv1 sel1 selb1 vdd vss sg13g2_inv_1
Xinv2 sel2 selb2 vdd vss sg13g2_inv_1
Xinv3 sel3 selb3 vdd vss sg13g2_inv_1
Xinv4 sel4 selb4 vdd vss sg13g2_inv_1

.ends suil_ctrl
