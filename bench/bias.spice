Edelna bias: mirror error and code law at codes 0, 5 and 15, fc low and high
* ----------------------------------------------------------------------------
* bias.spice : Q1 collector current against the DAC and code law
* ----------------------------------------------------------------------------

* Ic1 is the current in Le, which also carries Q1's base current, so both
* errors read up to 1/beta high. I_iref is the whole pin current. The code
* law is (0.5 + 0.1 code) mA x T/300.15 K, judged with fc low as after ready.

.include $ROOT/netlist/edelna_amp.spice
.include $ROOT/bench/bench_common.spice
.param code = 0 fcs = 0

* Ports
rsrc    rf_in  0     50
rload   rf_out 0     50

* Logic levels from the parameters
vpd     pd  0 0
vall    all 0 0
vfc     fc  0 {vdd*fcs}
vc0     c0  0 {vdd*(code-2*floor(code/2))}
vc1     c1  0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2     c2  0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3     c3  0 {vdd*floor(code/8)}

xamp    rf_in rf_out rf_mix iref pd fc all c0 c1 c2 c3 vdda 0 edelna_amp

.control
let ptat = ($temp + 273.15)/300.15
let ic_law_error_pct = 0
foreach code 0 5 15
  foreach fcs 0 1
    alterparam code = $code
    alterparam fcs = $fcs
    reset
    destroy all
    op
    let ic1 = i(l.xamp.xle.l1)
    let iiref = i(viref)
    if ic1 > 0.1e-3 and ic1 < 5e-3 and iiref > 5e-6 and iiref < 20e-6
      let ic_error_pct = 100*(ic1/(10*(5+$code)*iiref) - 1)
      let iref_error_pct = 100*(iiref/(10e-6*const.ptat) - 1)
      let ic_ma = 1e3*ic1
      echo "bias case: code $code fc $fcs"
      echo "ic_error_pct = $&ic_error_pct"
      echo "iref_error_pct = $&iref_error_pct"
      echo "ic_ma = $&ic_ma"
      if $fcs = 0
        let law = 100*(ic1/((0.5e-3 + 0.1e-3*$code)*const.ptat) - 1)
        echo "ic_law_code{$code}_pct = $&law"
        if abs(law) > abs(const.ic_law_error_pct)
          let const.ic_law_error_pct = law
        end
      end
    else
      echo "bias: no valid operating point at code $code fc $fcs"
      quit 1
    end
  end
end
echo "ic_law_error_pct = $&const.ic_law_error_pct"
.endc
.end
