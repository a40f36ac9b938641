* Hayslew gain decoder, stand-in with the power-down ports
* Written by hand from kit cells until the flow's netlist with pd is committed;
* make decode-netlist replaces it, and it carries no wire loads.

.subckt gain_decode gain1 gain0 pd sel0 sel6 sel12 pdo pdb vdd vss

* selects, sel12 alone in power-down
X_0_ sel12 gain1 pd vdd vss sg13g2_or2_1
X_1_ sel0 gain1 gain0 pd vdd vss sg13g2_nor3_1
X_2_ sel6 sel12 gain0 vdd vss sg13g2_nor2b_1

* power-down lines
X_3_ pdo pd vdd vss sg13g2_buf_1
X_4_ pdb pd vdd vss sg13g2_inv_1
.ends gain_decode
