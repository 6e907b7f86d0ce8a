Edelna cascode and tank shunt stress against input level
* ----------------------------------------------------------------------------
* swing.spice : Q2 and shunt switch stress against input, one code
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.param code = 5 vs = 10m
.include $ROOT/bench/edelna_bench.spice
.csparam code_run = {code}

* Tone source
vtone   tone_src 0      dc 0 sin(0 {vs} 915meg)
rsrc    tone_src rf_in  50
rload   rf_out   0      50

* Copy of Rcb, read at DC
* Its value turns the drop across Rcb into the base current of Q2.
vrcb    rcb_top  0      1
xrcb    rcb_top  0      0 rppd w=1u l=3.6u

* Replica of MNsh
* The extracted core renumbers its devices, so the switch's channel current
* is read from a copy of MNsh whose drain and gate follow the real ones. The
* copy loads nothing. Its model's own channel current (ids) is read, because
* a lead current would add the junction and overlap charging currents, tens
* of uA at 915 MHz.
erepd   repd     0      xamp.xcore.shx 0 1
erepg   repg     0      xamp.xcore.shg 0 1
xrep    repd     repg   0 0 sg13_hv_nmos w=40u l=0.45u ng=8

.options reltol=1e-3
.save v(rf_out) v(vdda) v(xamp.xcore.c1) v(xamp.xcore.cbase) v(rf_mix)
.save v(xamp.xcore.shx) i(vrcb) @n.xrep.nsg13_hv_nmos[ids]

.control
op
let rcb_ohm = -1/i(vrcb)
set rcb = "$&rcb_ohm"
set code = "$&code_run"
echo "code dbm vce_peak_v vcb_peak_v ib_mean_ua vout_v fwd_peak_v channel_peak_ua" > swing_points.txt
foreach dbm -40 -30 -25 -20 -10 0
  let vs_now = sqrt(8*50*1e-3*10^($dbm/10))
  alterparam vs = $&vs_now
  reset

  tran 20p 100n 0 20p
  let reached = time[length(time) - 1]
  if reached < 99.9n
    echo "swing: run at code $code and $dbm dBm stopped at $&reached s"
    quit 1
  end

  * Cascode
  let vce = v(rf_mix) - v(xamp.xcore.c1)
  let vcb = v(rf_mix) - v(xamp.xcore.cbase)
  let ib = (v(vdda) - v(xamp.xcore.cbase))/$rcb
  meas tran vce_pk max vce from=70n to=100n
  meas tran vcb_pk max vcb from=70n to=100n
  meas tran ib_avg avg ib from=70n to=100n
  meas tran vout_pk max v(rf_out) from=70n to=100n

  * Shunt switch
  * MNsh's body is the substrate at vss, so its drain junction is forward
  * biased by as much as shx falls below vss.
  let fwd = -v(xamp.xcore.shx)
  let channel = abs(@n.xrep.nsg13_hv_nmos[ids])
  meas tran fwd_pk max fwd from=70n to=100n
  meas tran channel_pk max channel from=70n to=100n

  let ib_ua = 1e6*ib_avg
  let channel_ua = 1e6*channel_pk
  echo "$code $dbm $&vce_pk $&vcb_pk $&ib_ua $&vout_pk $&fwd_pk $&channel_ua" >> swing_points.txt
  destroy all
end
.endc
.end
