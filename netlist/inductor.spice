* ----------------------------------------------------------------------------
* inductor.spice : lumped coil with series loss at 915 MHz
* ----------------------------------------------------------------------------

* The series resistor sets the coil's Q at 915 MHz and is also its DC
* resistance, which the mirror replicates in Qref's emitter.
.subckt inductor p n ind=10n q=10
L1  p    loss {ind}
R1  loss n    {2*3.14159265*915e6*ind/q}
.ends inductor
