Two-pole transconductance loop broken by a Tian probe
* ----------------------------------------------------------------------------
* loop_probe.cir : writes loop_v.txt and loop_i.txt
* ----------------------------------------------------------------------------

* x is the forward node, d the return node. Around the loop
*   T = g1 r1 / (1 + s r1 c1) * g2 r2 / (1 + s r2 c2) * g3 (ro || rl)
* with poles at 1 kHz and 1 MHz and 5000 at low frequency.
rl      x  0   10k
g1      0  n1  x  0  1m
r1      n1 0   100k
c1      n1 0   1.5915494n
g2      0  n2  n1 0  1m
r2      n2 0   10k
c2      n2 0   15.915494p
g3      d  0   n2 0  1m
ro      d  0   10k

* Probe
vprobe  x  d   dc 0 ac 1
iprobe  0  x   dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 100e6
let v_forward = v(x)
let v_return = v(d)
let i_probe = i(vprobe)
wrdata loop_v.txt v_forward v_return i_probe
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 100 100e6
let v_forward = v(x)
let v_return = v(d)
let i_probe = i(vprobe)
wrdata loop_i.txt v_forward v_return i_probe
.endc
.end
