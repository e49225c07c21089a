# Preamplifier tail headroom on the lowest tap

An input pair of nfet_01v8_lvt at 8/0.5 um carrying 40 uA a side needs 0.70 V of gate-source voltage at ss, 1.62 V and -40 C. On the lowest tap (0.8125 V) that leaves the common source at 0.11 V, below the 0.15 V that the tail mirror needs.

The pair was widened to 24/0.5 um, which moves it further into weak inversion and lifts the common source to 0.16 V at that corner. The threshold-mismatch sigma of the pair falls from 3.9 mV to 2.2 mV as a side effect, and the trim step grows with the pair's Id/gm.

With the bias stand-in at 20 uA at 27 C falling as T^-0.7, the tail carries 95 uA at -40 C. The tail's Vds - Vdsat is then 45 mV at the slow corner on the lowest tap, short of the 50 mV aim.
