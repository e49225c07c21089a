# Top level included flat

The first whole-converter run converted nothing. Every code was 0, the bias sat at zero current and the clock buffer output stayed near 0.2 V. The operating point showed a top-level node named "{vdd}" at 0 V: the supply port of the adc subcircuit was not joined to the bench's vdd, so every block inside ran unpowered.

A small deck showed the cause. ngspice 45 joins the ports of a subcircuit instance correctly up to about 98 nodes and silently loses the connection of the last ones beyond that (a subcircuit with 101 ports failed, one with 98 worked, with or without the HSPICE compatibility mode). The adc level has 112 ports: vin, refp, refn, clk, cal, 90 trim bits, 15 decisions, vdd and vss.

analog/adc.sp is now a flat netlist that the benches include, with the pins as plain nodes (vin, refp, refn, clk, cal, t0 to t89, q1 to q15, vdd, ground) and its own nets prefixed adc_. The blocks below it keep their subcircuits, whose port counts are small.
