* ----------------------------------------------------------------------------
* edelna_gates.spice : sequencer as routed kit cells, output buffers
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/edelna_seq_gates.spice

* The gates take vddd_seq, so that a bench can read their own current apart
* from the output buffers and the decoupling on vddd.
.subckt edelna_logic_gates en clk rst_n code0 code1 code2 code3
+ pd fc charge_all cq0 cq1 cq2 cq3 ready vddd vddd_seq vss

xseq en clk rst_n code0 code1 code2 code3 pd_g fc_g charge_all_g
+    cq0_g cq1_g cq2_g cq3_g ready_g vddd_seq vss edelna_seq_gates

* ============================================================================
* Output drive
* ============================================================================

xbuf_pd         pd         pd_g         vddd vss sg13g2_buf_1
xbuf_fc         fc         fc_g         vddd vss sg13g2_buf_1
xbuf_charge_all charge_all charge_all_g vddd vss sg13g2_buf_1
xbuf_cq3        cq3        cq3_g        vddd vss sg13g2_buf_1
xbuf_cq2        cq2        cq2_g        vddd vss sg13g2_buf_1
xbuf_cq1        cq1        cq1_g        vddd vss sg13g2_buf_1
xbuf_cq0        cq0        cq0_g        vddd vss sg13g2_buf_1
xbuf_ready      ready      ready_g      vddd vss sg13g2_buf_1

* ============================================================================
* Supply decoupling
* ============================================================================

* Without it the 1 nH supply feed and the gates ring at about 4 GHz for 2 ns
* after every clock edge. MIM plates are used because MOS decap cells leak in
* sleep, and the 10 ohm rppd (about sqrt(1 nH / 10 pF)) damps the ring.
xrdec vddd   decap vss rppd     w=28u l=0.8u m=1 b=0
xcdec0 decap vss       cap_cmim w=58u l=58u  m=1
xcdec1 decap vss       cap_cmim w=58u l=58u  m=1

.ends edelna_logic_gates
