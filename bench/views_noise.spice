Edelna source pull from 0.5 to 1.5 GHz at one code
* ----------------------------------------------------------------------------
* views_noise.spice : noise figure of the macro at seven source impedances
* ----------------------------------------------------------------------------

* measure/views_bench.py adds the corner header and the cells after the
* title line, sets the code and fits the noise parameters to the tables.

.include $ROOT/netlist/edelna_amp.spice
.param code = 5
.include $ROOT/bench/edelna_bench.spice
.param rs = 50 ls = 0 cs = 0

* Source rs + j w ls, shunted by cs
* The series coil keeps rf_in's DC path through the source, as the 50 ohm
* source of the noise bench does.
vsrc    src    0      dc 0 ac 1
rsrc    src    s1     {rs}
lsrc    s1     rf_in  {ls}
csrc    rf_in  0      {cs}

* Noiseless receiver load
rload   rf_out 0      50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Source points, 50 ohm first
setplot const
compose rs_list values 50 25 100 50   50    100   25
compose ls_list values 0  0  0   8e-9 0     0     4e-9
compose cs_list values 0  0  0   0    3e-12 2e-12 0
let source_dtemp = 16.85 - $temp

* Source at 290 K at every corner, as in the noise bench. Alter dtemp again
* after every reset, because reset re-reads the netlist and drops each alter.
foreach point 0 1 2 3 4 5 6
  let rs_now = rs_list[$point]
  let ls_now = ls_list[$point]
  let cs_now = cs_list[$point]
  alterparam rs = $&rs_now
  alterparam ls = $&ls_now
  alterparam cs = $&cs_now
  reset
  alter rsrc dtemp = $&source_dtemp
  if abs(@rsrc[dtemp] - source_dtemp) > 1e-9
    echo "views_noise: source dtemp not applied"
    quit 1
  end

  * Wide grid and the band
  noise v(rf_out) vsrc lin 21 500e6 1.5e9
  setplot previous
  let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*const.rs_now))
  let rs_ohm = 0*frequency + const.rs_now
  let ls_h = 0*frequency + const.ls_now
  let cs_f = 0*frequency + const.cs_now
  wrdata views_noise_point{$point}_wide.txt nf_db rs_ohm ls_h cs_f
  noise v(rf_out) vsrc lin 3 902e6 928e6
  setplot previous
  let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*const.rs_now))
  let rs_ohm = 0*frequency + const.rs_now
  let ls_h = 0*frequency + const.ls_now
  let cs_f = 0*frequency + const.cs_now
  wrdata views_noise_point{$point}_band.txt nf_db rs_ohm ls_h cs_f
  setplot const
end
quit 0
.endc
.end
