# Junction areas of the project's slice extraction

The netlist that make extract writes, and that every converter bench simulates fifteen times, gave the two preamplifier outputs unequal junctions: 10.44 um2 of n diffusion on outn against 6.96 um2 on outp. signoff's flat extraction of the same GDS gives 6.96 um2 on both. Other nets carried too much as well, for example 9.79 um2 of p diffusion on the latch tail against 5.62 um2, 27.48 um2 on the preamplifier's fixed load source sp against 18.47 um2, and 14.50 um2 of n diffusion on the preamplifier tail against 11.60 um2.

Cause: layout/extract.tcl extracted the slice with the kit's device generator cells as subcells and wrote the netlist with `ext2spice hierarchy off`. Across the cell boundaries ext2spice gave some devices the whole node's area and others their own terminal's area again, so the per-net totals depended on the order in which devices met a node. The merge of parallel units was not at fault: it sums the areas of a group per net, with drain and source exchanged where a unit is drawn the other way round.

Fix: extract.tcl flattens the cell before extracting, as signoff does. `python3 scripts/net_report.py junctions build/layout/slice_own.spice --against build/extracted/slice.spice` (after `signoff extract signoff/slice.toml slice`) now gives every net the same area and perimeter as signoff's extraction, within 0.0004 um2 of rounding on vdd (`make review-r25`, doc/review/review-r25.txt). The simulated netlist drops the dummies, whose four terminals share vdd or vss, so only those two nets carry less there. Every net of the slice's schematic is labelled in the layout with its flattened schematic name (xlatch/on is xlatch_on, xbankp/s6 is xbankp_s6), as signoff's extraction names it, so that the two netlists can be compared net by net.
