# Latch hysteresis from the SR latch load

The first latch drove a NAND SR latch directly from its regeneration nodes. The gate capacitance of a NAND input depends on whether the stacked device below it is on, so the load on the two regeneration nodes differed with the held state of q. The comparator then favoured its previous decision by about 6 mV (input referred), seen as a coarse crossing several millivolts above the fine one.

The regeneration nodes now drive two equal inverters, and a NOR SR latch follows them. Both inverters are in the same state during reset, so the load no longer depends on q, and the crossing agrees with the preamplifier's balance point within about 0.5 mV.
