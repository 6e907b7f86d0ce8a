// ----------------------------------------------------------------------------
// gates_small.v : short gate netlist for measure/gate_netlist.py
// ----------------------------------------------------------------------------

module edelna_seq (charge_all,
    clk,
    en,
    fc,
    pd,
    ready,
    rst_n,
    code,
    code_q);
 output charge_all;
 input clk;
 input en;
 output fc;
 output pd;
 output ready;
 input rst_n;
 input [3:0] code;
 output [3:0] code_q;

 wire awake;
 wire \state[0] ;
 wire net1;
 wire net9;

 sg13g2_and2_1 _10_ (.B(rst_n),
    .A(en),
    .X(awake));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.Q(\state[0] ),
    .D(code[2]),
    .RESET_B(awake),
    .CLK(clk));
 sg13g2_dfrbp_1 _11_ (.CLK(clk),
    .D(code[1]),
    .Q(net1),
    .Q_N(),
    .RESET_B(awake));
 sg13g2_inv_1 _12_ (.A(\state[0] ),
    .Y(pd));
 sg13g2_buf_1 output1 (.A(net1),
    .X(ready));
 sg13g2_nor2_1 _13_ (.A(code[0]), .B(code[3]), .Y(fc));
 sg13g2_tielo _14_ (.L_LO(charge_all));
 sg13g2_and2_1 _15_ (.A(awake), .B(code[0]), .X(code_q[0]));
 sg13g2_and2_1 _16_ (.A(awake), .B(code[1]), .X(code_q[1]));
 sg13g2_and2_1 _17_ (.A(awake), .B(code[2]), .X(code_q[2]));
 sg13g2_and2_1 _18_ (.A(awake), .B(code[3]), .X(net9));
 sg13g2_fill_2 FILLER_0_1 ();
 assign code_q[3] = net9;
endmodule
