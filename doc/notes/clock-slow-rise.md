# Clock rise too slow at the slow corner

The first clock buffer was a four-stage taper with pmos twice the nmos width and an output stage of 48 um nmos and 96 um pmos. Into fifteen 50 fF latch loads and 40 fF of wire, its 20 to 80 % rise at clk_out was 107.5 ps at ss, 1.62 V, -40 C, over the 100 ps edge limit, while the fall was 57 ps.

The pfet_01v8 drive falls further than the nfet drive at the slow corner and at low temperature, so a 2:1 ratio leaves the rising edge the slow one.

The pmos was raised to 2.7 times the nmos in every stage, and the output stage to ten fingers a side (60 um nmos, 160 um pmos), with the earlier stages widened to keep a taper of about five. The rise is now 71 ps at the slow corner and 83 ps with 60 fF latch loads there.
