# Top level included flat

The first whole-converter run converted nothing. Every code was 0, the bias sat at zero current and the clock buffer output stayed near 0.2 V. The operating point showed a top-level node named "{vdd}" at 0 V. The supply port of the adc subcircuit was not joined to the bench's vdd, so every block inside ran unpowered.

## Cause

ngspice 45 loses a port of a subcircuit instance only where the node on the instance line has the name of a .param and stands at position 100 or later. The port is then joined to a new node named after the parameter in braces ({vdd}), which nothing else reaches. signoff's header defines vdd as a .param (`.param vdd=1.8`), and the adc subcircuit had vdd among its last ports, so its supply was cut. The number of ports alone does no harm. Plain node names are joined in full up to 127 ports, and so is vdd at positions 1 to 99, or a node named vdd at position 100 where no .param of that name exists.

An earlier small deck had put the limit at about 98 ports, because a subcircuit of 101 ports failed and one of 98 worked. With vdd as the last port, cases vdd_98_of_98 and vdd_101_of_101 below give exactly that result, so what looked like a count was the supply's position.

`make review-r37` confirms the rule in plain ngspice without the kit. scripts/gen_port_limit.py writes one deck a case, in which every port of the test subcircuit has its own 1 kohm resistor to ground inside and every outer node its own 1 kohm resistor from a 2 V feed, so a joined node sits at 1 V and a lost one at 2 V. The record is doc/review/review-r37.txt. Every case gives the same result in ngspice's default mode and with ngbehavior=hsa, which signoff's start-up file sets.

| Case | Ports | Named node and position | .param of that name | Joined | Lost port joined to |
|---|---|---|---|---|---|
| plain_98, plain_99, plain_100, plain_101 | 98 to 101 | none | | all | |
| plain_127 | 127 | none | | 127 | |
| vdd_1_of_127 | 127 | vdd, 1 | yes | 127 | |
| vdd_99_of_127 | 127 | vdd, 99 | yes | 127 | |
| vdd_100_of_127 | 127 | vdd, 100 | yes | 126 | {vdd} |
| vdd_127_of_127 | 127 | vdd, 127 | yes | 126 | {vdd} |
| vdd_100_of_127_wrapped (instance on continuation lines) | 127 | vdd, 100 | yes | 126 | {vdd} |
| vdd_100_of_127_no_param | 127 | vdd, 100 | no | 127 | |
| vref_100_of_127 | 127 | vref, 100 | yes | 126 | {vref} |
| vdd_98_of_98 | 98 | vdd, 98 | yes | 98 | |
| vdd_101_of_101 | 101 | vdd, 101 | yes | 100 | {vdd} |

## Fix

analog/adc.sp is a flat netlist that the benches include, with the pins as plain nodes (vin, refp, refn, clk, cal, t0 to t104, q1 to q15, vdd, ground) and its own nets prefixed adc_. The blocks below it keep their subcircuits, whose port counts are small.

A subcircuit of 100 ports or more, such as the drawn core's, must place vdd and every other node that has the name of a .param among its first 99 ports.
