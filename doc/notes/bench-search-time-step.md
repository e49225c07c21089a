# Time step of the search bench

With the pmos-input latch, slice_hold on the drawn slice at tt failed one sample of sixteen at 125 C: the fine threshold search (a 1 mV half window in 0.05 mV steps about the coarse result) read a 1 on its first step, and its decisions near the threshold alternated over about 0.75 mV of input (11011011011). The other samples showed the same pattern over 0.2 to 1 mV.

Cause: benches/slice_search.sp ran `tran 1n` with no step limit, so ngspice took steps of up to 1 ns. The nmos latch took over 2 ns to decide at slow and the error was small. The pmos latch resolves its input in a few hundred picoseconds, and with steps that long the integration error, not the input, decided the outcome within about a millivolt of the threshold. The preamplifier's differential output, read just before each clock edge, rose smoothly with the staircase while the decisions wandered, so the preamplifier carried no memory from one decision to the next.

Fix: the search bench limits the step to 50 ps. The failing run of that sample (its 125 C fine search, by hand in its own folder) then reads 0000000000 1010 111...: a clean threshold with 0.2 mV of alternation, the same as with a 5 ps limit, and 26 s of analysis in place of 17 s. A 20 ps limit stopped that run at 30 ns with "timestep too small". The calibration run of the search costs about the same with the limit (39 s against 37 s).
