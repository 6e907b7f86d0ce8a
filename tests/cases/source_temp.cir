Lone 50 ohm source resistors, noise temperature
* ----------------------------------------------------------------------------
* source_temp.cir : instance temp against dtemp from the circuit temperature
* ----------------------------------------------------------------------------

* The test adds a .temp card after the title line, as signoff does.
itemp   0  tdtemp dc 0 ac 1
rdtemp  tdtemp 0  50
iinst   0  tinst  dc 0 ac 1
rinst   tinst  0  50 temp=16.85

.control
let source_dtemp = 16.85 - $temp
alter rdtemp dtemp = $&source_dtemp

noise v(tdtemp) itemp lin 1 915e6 915e6
let dtemp_k = onoise_spectrum^2/(4*1.380649e-23*50)
echo "dtemp_k = $&dtemp_k"

noise v(tinst) iinst lin 1 915e6 915e6
let instance_k = onoise_spectrum^2/(4*1.380649e-23*50)
echo "instance_k = $&instance_k"
.endc
.end
