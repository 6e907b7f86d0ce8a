Edelna noise parameters of the cascode stage at 1 mA
* ----------------------------------------------------------------------------
* nparams.spice : noise parameters of the cascode stage with Le
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.include $ROOT/bench/bench_common.spice
.include $ROOT/bench/source_temp.spice
.param code = 5
.param rs = 50 lsrc = 20n

* Logic levels, awake at the nominal code
vpd     pd  0 0
vfc     fc  0 0
vall    all 0 0
vc0     c0  0 {vdd}
vc1     c1  0 0
vc2     c2  0 {vdd}
vc3     c3  0 0

* Cascode stage with Le and the tuned load, no Lb
xcore   rfb vbias emit rf_mix rf_out idac qb c3 vdda 0       lna_core
xle     emit  0      inductor ind=2.8n q=10
xlload  vdda  rf_mix inductor ind=17n  q=10
xmirror idac qb vbias pd fc vdda 0                           bias_mirror
xdac    iref idac pd all c0 c1 c2 c3 vdda 0                  bias_dac
rload   rf_out 0 50 noisy=0

* Source impedance rs + j w lsrc
* The source is DC-coupled like Lb, because rfb has no other DC path.
vsrc    src   0     dc 0 ac 1
rsrc    src   s1    {rs}
lsrc    s1    rfb   {lsrc}

.control
op
let ic_ma = 1e3*i(l.xle.l1)
print ic_ma

* Source at 290 K at every corner, as in the noise bench. Alter dtemp again
* after every reset, because reset re-reads the netlist and drops each alter.
setplot const
let source_dtemp = 16.85 - $temp
alter rtemp dtemp = $&source_dtemp
noise v(tsrc) itemp lin 1 915e6 915e6
let source_temp_k = onoise_spectrum^2/(4*1.380649e-23*50)
print source_temp_k

* Source pull at 915 MHz
setplot const
let omega = 2*pi*915e6
compose rs_list values 50 25 100 50 50 35 75
compose xs_list values 150 150 150 80 230 110 190
echo "freq_hz rs_ohm xs_ohm nf_db" > nparams_points.txt
let k = 0
while k < length(rs_list)
  let rs_now = rs_list[k]
  let xs_now = xs_list[k]
  let l_now = xs_now/omega
  alterparam rs = $&rs_now
  alterparam lsrc = $&l_now
  reset
  alter rsrc dtemp = $&source_dtemp
  if abs(@rsrc[dtemp] - source_dtemp) > 1e-9
    echo "nparams: source dtemp not applied"
    quit 1
  end
  noise v(rf_out) vsrc lin 1 915e6 915e6
  let nf_now = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*rs_now))
  echo "915e6 $&rs_now $&xs_now $&nf_now" >> nparams_points.txt
  setplot const
  let k = k + 1
end
.endc
.end
