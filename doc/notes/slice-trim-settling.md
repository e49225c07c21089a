# Slow settling behind long trim switches

To reduce the current mismatch of the small load units, the switches of the trim bits were made long (1/4 um per unit at L = 4 and 8 um) so that they acted as source resistors. Their channel capacitance on the source node of each bit, with the switch resistance, formed a slow pole-zero pair. After two cycles at +20 mV the preamplifier output still carried several millivolts 5 ns after the input stepped to -1 mV, so the comparator kept its previous decision and the decision-time measurement found no edge.

The switches are now 0.84/0.15 um per unit. They drop about 1 mV and settle within a few hundred picoseconds. The mismatch of the units is no longer reduced by degeneration.
