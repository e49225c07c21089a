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

Fix: not found yet. The slice stays drawn with the first-cut latch, which passes DRC and LVS, and the decision row on the extracted slice is listed in signoff/pending. The converter's benches stay on the schematic until it is met. Two directions remain to be tried: neutralising the pair's kickback with cross-coupled dummy devices, so that a wide pair can be kept, and a two-stage (double-tail) latch whose input stage does not need the preamplifier's output common mode to turn on its regeneration.
