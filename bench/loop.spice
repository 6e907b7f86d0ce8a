Edelna DAC beta-compensation loop gain at codes 0 and 15
* ----------------------------------------------------------------------------
* loop.spice : Tian probe in the base node of bias_dac's Qc
* ----------------------------------------------------------------------------

* measure/loop_bench.py adds the corner header and the cells after the title
* line. Its copy of bias_dac splits the collector node of Qc. Node bx keeps
* the collector of Qc, MPx, Cm and MNxpd, bx_gate takes the gates of MNb and
* MNk, and the probe (vloop_probe from bx_gate to bx, iloop_probe into
* bx_gate) joins them.

.include $ROOT/netlist/edelna_amp.spice
.param code = 0
.include $ROOT/bench/edelna_bench.spice

* Ports
rsrc    rf_in  0 50
rload   rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
foreach code 0 15
  alterparam code = $code
  reset

  * voltage injection
  alter @v.xamp.xdac.vloop_probe[acmag] = 1
  alter @i.xamp.xdac.iloop_probe[acmag] = 0
  ac dec 40 1 10e9
  let v_forward = v(xamp.xdac.bx_gate)
  let v_return = v(xamp.xdac.bx)
  let i_probe = i(v.xamp.xdac.vloop_probe)
  wrdata loop_code{$code}_v.txt v_forward v_return i_probe
  destroy all

  * current injection
  alter @v.xamp.xdac.vloop_probe[acmag] = 0
  alter @i.xamp.xdac.iloop_probe[acmag] = 1
  ac dec 40 1 10e9
  let v_forward = v(xamp.xdac.bx_gate)
  let v_return = v(xamp.xdac.bx)
  let i_probe = i(v.xamp.xdac.vloop_probe)
  wrdata loop_code{$code}_i.txt v_forward v_return i_probe
  destroy all
end
quit 0
.endc
.end
