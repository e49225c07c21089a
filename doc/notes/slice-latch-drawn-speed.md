# Decision time of the drawn slice

The first drawn slice passes DRC and LVS, but slice_decide on signoff's extraction (`signoff run signoff/slice.toml`) takes 4.23 ns at slow, -40 C, against the 3 ns limit and 2.04 ns on the schematic. At 125 C it takes 1.2 ns.

Cause: a transient at a fixed 1 mV overdrive on the extracted slice, with the latch nodes probed, splits the 4.23 ns into 1.26 ns for the input pair to pull dn and dp down to half the supply, 1.5 ns of regeneration, 0.63 ns through the buffer inverters and 0.83 ns through the SR latch and the output inverter. On the schematic the same steps take 0.64, 0.78, 0.30 and 0.32 ns. Every latch node carries 8 to 11 fF of drawn wiring, about as much as its devices, so every step takes twice as long. The input pair's current sets the first two steps: the preamplifier's outputs sit near 0.6 V at ss, 1.62 V and -40 C, so the 10/0.5 um lvt pair runs close to threshold. Scaling the extracted devices one group at a time (regeneration pair, tail, reset devices, buffers and SR latch) moved the figure by at most 0.2 ns, while the input pair's width moved it most.

Three sizings were drawn or scaled on the extraction at slow (ss, 1.62 V), with a 1 mV overdrive:

| Latch | -40 C | 125 C | ss, res and cap low, -40 C, highest tap |
|---|---|---|---|
| first cut: pair 10/0.5, tail 4 um, buffers and SR latch 1 and 0.5 um | 4.23 ns | 1.22 ns | no decision within the cycle |
| pair 40/0.5, tail 16 um, reset 0.5 um, pmos pair 1 um, buffers, SR latch and output 2.5 times (drawn) | 2.62 ns | no decision | 3.28 ns |
| pair 20/0.5, tail 8 um, reset 1 um, rest as above (scaled on the extraction) | 3.51 ns | 1.02 ns | 4.37 ns |
| pair 30/0.5, tail 12 um, reset 1 um, rest as above (scaled on the extraction) | 2.88 ns | no decision | 3.69 ns |

With the wider pairs the comparator keeps its previous decision at 125 C. In the bench, after two cycles 20 mV on the other side, q stays put for three cycles at 1 mV of overdrive. The preamplifier's differential output shows why: the latch pair's kickback moves it by several millivolts, and the output is still 10 mV off its settled value 10 ns after the input step. A 40 um pair on outputs that carry about 155 fF of trim array wiring each is too much charge for the diode loads to absorb within a cycle.

Those three sizings left the pair an nmos one and fought its gate voltage with width. An operating point at ss, 1.62 V and -40 C with the gate at 0.6 V gives 13 uA for an nfet_01v8_lvt 10/0.5 (source at ground), 0.3 uA for a pfet_01v8 and 153 uA for a pfet_01v8_lvt (source at VDD). The preamplifier's outputs sit low because their loads are pmos diodes, so a pmos lvt pair sees most of the supply there.

Fix: the latch is a StrongARM evaluated from the supply side. A pfet_01v8_lvt 10/0.5 pair, the area of the nmos pair it replaces, sits under a clocked pfet tail, and the outputs and the pair's drains are reset to ground. The regeneration pmos are pfet_01v8_lvt 2/0.35, because a standard pfet's threshold near 1 V at ss and -40 C held the outputs near 0.65 V for a nanosecond. The SR latch is made of NAND gates, since the outputs now rise to decide, and a local clock inverter gives the tail and the reset devices their active-low clock. A first scan kept the first cut's extracted preamplifier, trim array and input switches and put the new latch's schematic in place of its drawn latch, with the first cut's drawn node capacitances as lumped capacitors. It gave 1.44 ns at -40 C and 1.89 ns at 125 C, against 4.00 and 1.14 ns for the first-cut latch in the same set-up.

The new latch is drawn in layout/slice.tcl with the input pair and its tail in a flipped pmos row below the regeneration rows, so that the pair's drains meet the regeneration pmos in one channel. On signoff's extraction of that first drawing, slice_decide gave 1.72 ns at -40 C and 2.21 ns at 125 C at slow. The same deck on that extraction, with the corner's model files exchanged by hand, gave 1.68 ns at -40 C and 2.04 ns at 125 C with resistors and capacitors low on the highest tap, 1.54 ns at ff, 1.62 V and 125 C, and 1.30 ns at the fast corner (ff, 1.98 V, 125 C).

The stronger pair turns unequal wiring on the two sides of the latch into offset. In that first drawing the clock inverter stood on the east side only, so clkb coupled 1.59 fF into dn and 2.13 fF into dp, and the vdd column ran beside the on column (2.55 fF against 0.98 fF on op). Before calibration the threshold on the lowest tap sat 10.8 mV above the tap at slow and -40 C, where the nmos latch had left it at 4.6 mV, and slice_hold at tt over 16 samples gave offset_drift up to 3.95 mV and offset_span up to 7.3 mV (4.1 mV with the schematic nmos latch). The clock inverter is now drawn as one half on each side, and the vdd and vss columns are held at the slice's edges. The couplings of clkb into dn and dp are then equal within 0.01 fF, dn and dp, and on and op, carry the same capacitance within 0.07 fF, and the threshold sits 6.8 mV above the tap. slice_decide on signoff's extraction of this drawing gives 1.68 ns at -40 C and 2.15 ns at 125 C.
