* ----------------------------------------------------------------------------
* edelna_logic.spice : sequencer co-simulation with stdcell output buffers
* ----------------------------------------------------------------------------

* The including deck must define .param vddd, load the lv MOS models and
* include the sg13g2_stdcell netlist. ROOT must name the project root, where
* make rtl has built build/rtl.

.subckt edelna_logic en clk rst_n code0 code1 code2 code3
+ pd fc charge_all cq0 cq1 cq2 cq3 ready vddd vss

* ============================================================================
* Input threshold
* ============================================================================

.model edelna_in adc_bridge
+ in_low     = {vddd/2}
+ in_high    = {vddd/2}
+ rise_delay = 10p
+ fall_delay = 10p

ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss)
+    %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+   [clk_d rst_n_d en_d code3_d code2_d code1_d code0_d] edelna_in

* ============================================================================
* Sequencer RTL
* ============================================================================

* mk/rtl.mk writes the d_cosim card (model edelna_seq_rtl) with the absolute
* path of the .vvp, because ngspice does not expand $ROOT inside sim_args.
.param cosim_delay = 100p
.include $ROOT/build/rtl/edelna_seq_cosim.spice

* d_cosim holds every output low through the operating point, so pd reads
* awake until about 0.2 ns into the transient. A .vvp that cannot be opened
* only draws a warning and leaves the outputs low for the whole run. The
* vector code[3:0] enters MSB first.
aseq [clk_d rst_n_d en_d code3_d code2_d code1_d code0_d]
+    [pd_d fc_d charge_all_d cq3_d cq2_d cq1_d cq0_d ready_d] edelna_seq_rtl

* ============================================================================
* Output drive
* ============================================================================

.model edelna_out dac_bridge
+ out_low   = 0
+ out_high  = {vddd}
+ out_undef = {vddd/2}
+ t_rise    = 100p
+ t_fall    = 100p

aout [pd_d fc_d charge_all_d cq3_d cq2_d cq1_d cq0_d ready_d]
+    [%vd(pd_a vss) %vd(fc_a vss) %vd(charge_all_a vss)
+     %vd(cq3_a vss) %vd(cq2_a vss) %vd(cq1_a vss) %vd(cq0_a vss)
+     %vd(ready_a vss)] edelna_out

xbuf_pd         pd         pd_a         vddd vss sg13g2_buf_1
xbuf_fc         fc         fc_a         vddd vss sg13g2_buf_1
xbuf_charge_all charge_all charge_all_a vddd vss sg13g2_buf_1
xbuf_cq3        cq3        cq3_a        vddd vss sg13g2_buf_1
xbuf_cq2        cq2        cq2_a        vddd vss sg13g2_buf_1
xbuf_cq1        cq1        cq1_a        vddd vss sg13g2_buf_1
xbuf_cq0        cq0        cq0_a        vddd vss sg13g2_buf_1
xbuf_ready      ready      ready_a      vddd vss sg13g2_buf_1

.ends edelna_logic
