# Slices abutted at their own width break the well spacing

Three drawn slices placed side by side at 25.62 um, the slice's width, fail Magic's full rules on nwell.2a (8 errors) and hvi.5 (18), and the kit's KLayout deck on nwell.2a (6) and psdm.1 (2). Both tools still report nwell.2a at 26.0 to 26.88 um, and Magic reports hvi.5 on the same wells up to 26.3 um.

Cause: the drawn well of the trim array, switches and inverters ends 12.5 um either side of the slice's axis, so neighbouring array wells need a pitch of 26.27 um. The generator's own wells of two trim switch devices near y = -146 um reach further, to 12.81 um, the slice's edge (the 13-finger fixed load switch on the west side and a pull-up on the east side). At a pitch of 25.62 um those wells of two slices touch, and nwell.2a asks for 1.27 um between them.

Fix: the pitch is 26.9 um (layout/floorplan.tcl), which leaves 1.28 um between the device wells. Both tools pass three abutted slices from 26.89 um (`make review-pitch`, doc/review/review-pitch.txt). The slice was not redrawn, since its extraction is the netlist that every converter run simulates. The ladder strip is drawn at this pitch and the core is to follow it.
