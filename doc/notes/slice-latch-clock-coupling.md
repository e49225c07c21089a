# Clock coupling into the two sides of the drawn latch

In the drawn slice clkb coupled 0.954 fF into op and 0.628 fF into on, and clk 0.184 fF against 0.132 fF. At tt and 27 C, with the trim held at value 36 (pattern 68) on the lowest tap and no mismatch, the drawn slice decided at 815.07 mV against 811.32 mV for the schematic, a systematic offset of 3.75 mV that every slice carries and the trim must take out of its range.

Cause: the regeneration pair's gates cross the axis, so below the latch's nmos row on and op cannot share a mirrored track. The track order of that channel put clkb on the track next to op and two tracks from on. The buffer inverters stood outside the reset devices, so the track of on also reached past the clkb gates of the west reset devices.

Fix: layout/slice.tcl draws clkb on the track between on and op in that channel (the `centred` list of layout/common.tcl), and the buffer inverters next to the regeneration pair, so that the tracks of on and op end short of the reset devices' clkb gates. The input pair stands 1.6 um from its tail (0.8 um before) so that its drains clear the buffer pmos above it. `make couplings` now gives 0.859 and 0.816 fF for clkb into on and op, 1.905 and 1.923 fF into dn and dp, and 0.129 and 0.130 fF for clk into on and op. The threshold at the same code is 810.58 mV, 0.74 mV below the schematic's, with every capacitor kept and with make extract's pruned netlist alike (`make review-r26`, doc/review/review-r26.txt, and the earlier runs in doc/review/review-r26-history.txt).
