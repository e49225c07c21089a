# Time reversal messages of the co-simulated logic

At the slow and fast corners the adc_ramp log holds "XSPICE time is behind vtime" and "time reversal ... in Icarus Shim VPI" messages, 6 at slow and 60 at fast in the sign-off run, none at tt. Each one falls 15 to 25 ps after a rising clock edge at which the logic changes a trim bit or cal. The analog solver rejects a step after the logic has already been advanced to its end and retries about 10 ps earlier, and the Icarus interface cannot move the logic back.

The logic's outputs change only on clock edges and reach the bridges 10 ps later, so a retry inside that window leaves the same trim and cal levels on the analog side. The codes of those runs match the ideal transfer of the measured pin voltages with no code fault, which is consistent with no lost event. The messages are not suppressed, and a run where they coincide with a code fault would have to be read with this in mind.
