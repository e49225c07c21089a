# Series stacks in the trim banks

The lowest trim bits were first built as series stacks of the load unit (pfet_01v8 at L = 0.15 um), two units for a half weight and four for a quarter. At L = 0.15 um the stacked devices see a fraction of the drain voltage and lose the drain-induced barrier lowering of a single device, and pfet_01v8 has a steep reverse short-channel effect. A two-unit stack carried 0.21 to 0.50 of one unit and a four-unit stack 0.09 to 0.24, depending on corner and Vsg; a single device at L = 0.3 um carried 2 %. The sweep of all codes showed a 3 mV jump at the carry from code 31 to 32 against 0.6 mV elsewhere.

The unit is now the least significant weight itself (0.42/0.15 um), so every bit is a parallel count of identical units (1 to 32). The half-step device is one more unit on outp, which is exactly half of a code step because a step moves one unit from outn to outp.
