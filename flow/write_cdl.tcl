# ----------------------------------------------------------------------------
# write_cdl.tcl : CDL netlist of the routed sequencer
# ----------------------------------------------------------------------------

# Pin order comes from the kit's own cell CDL, which the benches' kit SPICE
# shares cell for cell (flow/bench_gates.py checks every cell used).
read_db $::env(FLOW_RESULTS)/6_final.odb
write_cdl -masters $::env(STDCELL_CDL) $::env(FLOW_RESULTS)/6_final.cdl
