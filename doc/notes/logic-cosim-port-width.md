# Co-simulation ports wider than 32 bits

## Failure

A first co-simulation wrapper had one input vector and one output vector, as the interface between the logic and the analog benches describes them. A 40-bit test module that copies its input to its output, run in ngspice 45 through d_cosim and Icarus, returned input bit 0 on output bit 6 and input bit 1 on output bit 7, and lost bits 38 and 39. The fifteen-channel wrapper needs 108 inputs and 111 outputs, so every converter bench would have seen scrambled trim codes.

## Cause

The Icarus interface of ngspice keeps the value of each Verilog port in one 32-bit word and shifts single bits into it, so bit positions of 32 and above wrap around. Ports of up to 32 bits work.

## Fix

The wrapper declares its vectors as several ports of at most 32 bits, with ascending ranges and in the order of the vector. d_cosim numbers the bits of all input ports, and of all output ports, in declaration order, so the deck still sees one input list and one output list with unchanged indices. The split uses fixed pieces whose widths scale with CHANNELS (trim_in and trim in thirds of 2*CHANNELS bits), so the same source builds the one-channel and fifteen-channel wrappers. Both were checked in ngspice with every trim bit, flag and code bit driven to a distinct pattern.
