* ----------------------------------------------------------------------------
* gates_small.cdl : short CDL netlist for flow/bench_gates.py
* ----------------------------------------------------------------------------

*.BUSDELIMITER [

.SUBCKT edelna_seq charge_all clk code[0] code[1] code[2]
+ code[3] code_q[0] code_q[1] code_q[2] code_q[3] en fc pd ready
+ rst_n VDD VSS
X_10_ awake en rst_n VDD VSS sg13g2_and2_1
Xstate\[0\]$_DFF_PN0_ state\[0\] clk code[2] awake VDD VSS
+ sg13g2_dfrbpq_1
X_11_ net1 _unconnected_0 clk code[1] awake VDD VSS sg13g2_dfrbp_1
X_12_ pd state\[0\] VDD VSS sg13g2_inv_1
Xoutput1 ready net1 VDD VSS sg13g2_buf_1
X_13_ fc code[0] code[3] VDD VSS sg13g2_nor2_1
X_14_ charge_all VDD VSS sg13g2_tielo
X_15_ code_q[0] awake code[0] VDD VSS sg13g2_and2_1
X_16_ code_q[1] awake code[1] VDD VSS sg13g2_and2_1
X_17_ code_q[2] awake code[2] VDD VSS sg13g2_and2_1
X_18_ code_q[3] awake code[3] VDD VSS sg13g2_and2_1
.ENDS edelna_seq
