* ----------------------------------------------------------------------------
* source_temp.spice : lone 50 ohm source copy for its temperature
* ----------------------------------------------------------------------------

* The copy sits on its own node and no path joins it to the amplifier, so
* its noise voltage reads 4 k T 50 alone. The including deck must alter
* rtemp's dtemp as it alters its source resistor's.
itemp   0      tsrc   dc 0 ac 1
rtemp   tsrc   0      50
