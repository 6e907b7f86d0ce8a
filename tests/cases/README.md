# Test cases

The tables and Touchstone files below were written by ngspice 45 from the
decks beside them, and are committed as the readers' test inputs. The other
text files are written by hand, each broken in one way that a reader must
refuse.

| Deck | Writes |
|------|--------|
| rc_wrdata.cir | rc_tran.txt, rc_ac.txt, rc_inf.txt |
| rlc_sp.cir | rlc.s2p |
| vccs_sp.cir | vccs.s2p |
| loop_probe.cir | loop_v.txt, loop_i.txt |

To write them again, run `ngspice -b DECK` in this folder. The s2p files
then carry a new date in their comment lines.

source_temp.cir writes nothing here. tests/test_source_temp.py runs a copy
of it with a .temp card added, at each temperature it tests.
