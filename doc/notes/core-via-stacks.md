# Via stacks at the ends of the core's short wires

The first drawing of the core failed DRC in both tools: Magic's full rules gave 40 met4.2, 12 met4.4a and 12 met3.2 errors, and the kit's KLayout deck 4 m4.2, 4 m4.4a and 2 m3.2 at the same places. LVS passed.

Cause: where a short metal4 wire from the bias reference or the clock buffer meets a west supply column, three via3 cuts stand 0.6 um apart along the column, each with its own metal4 pad. The wire is 0.4 um wide and covers only the middle pad, so the outer pads were islands under the minimum area, 0.2 um from the wire. At the ladder's vss rail, the metal3 pads of the three via2 cuts reached 0.2 um past the top of the vss column and left notches between them.

Fix: layout/core.tcl draws one metal3 and one metal4 bar over every stack of three cuts, and the vss column reaches 0.3 um past the rail's centre. Both tools then reported no error (`signoff run signoff/core.toml --only drc,lvs`).
