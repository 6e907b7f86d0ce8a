# Test cases

The tables and Touchstone files below were written by ngspice 45 from the
decks beside them, and are committed as the readers' test inputs. The other
text files without the layout_ prefix are written by hand, each broken in one
way that a reader must refuse.

| Deck | Writes |
|------|--------|
| rc_wrdata.cir | rc_tran.txt, rc_ac.txt, rc_inf.txt |
| rlc_sp.cir | rlc.s2p |
| vccs_sp.cir | vccs.s2p |
| loop_probe.cir | loop_v.txt, loop_i.txt |

To write them again, run `ngspice -b DECK` in this folder. The s2p files
then carry a new date in their comment lines.

swing_points_code5.txt is the table of one swing bench run, written by
`signoff sim signoff/edelna.toml swing --corner fast_cold` at code 5 with
lna_core and bias_mirror extracted, and read by tests/test_measure_post_swing.py.

source_temp.cir writes nothing here. tests/test_source_temp.py runs a copy
of it with a .temp card added, at each temperature it tests.

## Layouts

The layout_*.txt files are written by hand. Each line is one box,
`LAYER/DATATYPE x1 y1 x2 y2` in um, and tests/test_measure_layout_rules.py
writes the boxes of a file into a GDS cell named dut in a temporary folder.
The table below gives what each file draws and the figure it must give.

| File | Draws | Figure |
|------|-------|--------|
| layout_lub_pass.txt | N+ Activ with its far corner 12 um across and 13 um up from the tie's, a nearer one, a well tap | lub_max_um = 17.69 |
| layout_lub_fail.txt | N+ Activ with its far corner 16 um across and 16 um up from the tie's, a nearer one, p+ Activ in NWell | lub_max_um = 22.63 |
| layout_metal1_pass.txt | Metal1 0.4 um line 0.25 um from a neighbour, 0.2 and 0.3 um lines at 0.18 um, a Metal3 pair | margin_metal1_um = 0.03 |
| layout_metal1_fail.txt | Metal1 0.31 um line 0.2 um from a neighbour, a Metal2 pair | margin_metal1_um = -0.02 |
| layout_metal2_pass.txt | Metal2 0.4 um line 0.26 um from a neighbour over 5 um, one at 0.21 um over 1 um, a Metal1 pair | margin_metal2_um = 0.02 |
| layout_metal4_fail.txt | Metal4 0.4 um line 0.22 um from a neighbour over 2 um, a Metal1 pair | margin_metal4_um = -0.02 |
| layout_metal3_wide_pass.txt | Metal3 12 um plate 0.62 um from a neighbour over 15 um, one at 0.3 um over 10 um, a 10 um plate at 0.3 um | margin_metal3_um = 0.02 |
| layout_metal5_wide_fail.txt | Metal5 11 um plate 0.55 um from a neighbour over 12 um | margin_metal5_um = -0.05 |
| layout_topmetal2_pass.txt | TopMetal2 6 um line 5.2 um from a neighbour over 55 um, one at 2.5 um over 50 um | margin_topmetal2_um = 0.2 |
| layout_topmetal2_fail.txt | TopMetal2 8 um line 4.5 um from a neighbour over 60 um | margin_topmetal2_um = -0.5 |
| layout_empty.txt | nothing, a cell that must be refused | none |

## Flow reports

The flow bench's readers take the files below. flow_sta.log is the timing
log of `signoff sim signoff/edelna.toml flow --corner tt` on the first flow
run of the sequencer. flow_route_clean.log holds the iteration lines of that
run's detailed-routing log, whose report was empty. flow_route_iter0.log and
flow_route_iter0.rpt come from OpenROAD's detailed_route stopped after its
first iteration (-droute_end_iter 0) on the same run's global route, and
list 46 violations. gates_small.cdl is written by hand, a short netlist in
the form of the flow's 6_final.cdl from OpenROAD's write_cdl, for
flow/bench_gates.py.

| File | Figure |
|------|--------|
| flow_sta.log | setup 24.3487 ns at slow, 24.6673 ns at fast, hold 0.1435 ns at slow, 0.0416 ns at fast |
| flow_route_clean.log | 0 violations |
| flow_route_iter0.log, flow_route_iter0.rpt | 46 violations |
| gates_small.cdl | 11 kit cells, one pin left open |
