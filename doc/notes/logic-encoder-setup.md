# Setup slack of the encoder at the slow corner

## Failure

The first pass through the OpenROAD flow closed with 0.09 ns of setup slack at the slow corner (ss, -40 C, 1.60 V view, 5 % derate), and the repair step reported that it could not repair every setup violation on the way. The critical path ran from the thermometer register through the bubble correction and the count of ones to code[2], with 9.3 ns of logic.

## Cause

The flow maps adders onto the full-adder cells of the library. In the cold ss view a full adder takes 1.2 ns to 1.4 ns from carry-in to sum, and the count of fifteen bits chained five of them. The enable of the output register also added a 0.6 ns multiplexer.

## Fix

The design configuration leaves the adder map empty, so ABC builds the count from ordinary gates, and the output register takes the count through an AND with convert instead of an enable. The count then sits well inside the cycle, and the worst setup path is the half-cycle path from the falling-edge q register into the searches, with 0.72 ns of slack at the slow corner.
