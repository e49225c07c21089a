# Memory of the whole-converter runs

The first whole sign-off run started all twelve adc_ramp runs, the power-up run and the slice benches at once on eight cores with 24 GB. The kernel's out-of-memory killer stopped seven ngspice processes, among them the three nominal adc_ramp runs after 28 minutes of analysis each.

One adc_ramp run reaches 4.9 GB while it reads the netlist and holds 3.8 GB through the transient. The kit's device subcircuits carry their model bins inside the subcircuit, with parameters that depend on the instance, so ngspice keeps a copy of the bins for each of the roughly 4700 transistors. Reading the netlist alone takes about 6.5 minutes of CPU, found with a 20 ns run of the same deck.

Merging the parallel trim units into multi-finger devices (nf) does not serve: the kit takes its width terms and its corner shifts from the total width. For 32 units of 0.6/0.21 um with 0.9 V across them, one device of 19.2 um with nf=32 carries the same 50.43 uA as the separate units at tt, but 2.69 uA against 2.21 uA at slow and 279.4 uA against 293.1 uA at fast (`make review-units`).

Fix: every group of identical units that share all four terminals (each trim bit, the two fixed loads and the preamp tail) is one instance of the unit with m=n, which ngspice repeats n times, and mult=n, by which the kit divides the instance's threshold draw by sqrt(n). Without mismatch the merged bit is the same device n times, and under mismatch its threshold shift is one draw with the spread of the mean of n draws, which is the sum of n separate units to first order. `make review-units` (benches/unit_merge.sp, review/review.toml, 32 units with 0.9 V across them, the 0.6/0.21 um unit now in use) gives 50.432, 2.2084 and 293.1 uA for both forms at tt, slow and fast, and a current sigma of 1.51 uA for the separate units and 1.50 uA for the merged bit over 256 samples at tt (1.10 and 1.38 uA over 16 samples). The same bench with the 0.42/0.15 um unit of that time gave 124.33 uA for both forms at tt and 3.50 and 3.51 uA over 256 samples. The slice drops from 313 to 80 transistor instances, and the whole converter from 4753 to 1258. One adc_ramp run at tt (`signoff sim signoff/adc.toml adc_ramp --corner tt`, schematic) then takes 431 s of CPU in place of 1681 s of analysis and 6.5 minutes of reading, and holds at most 0.94 GB, with the same figures (0 code faults, DNL 0.1024 LSB, 0.265 us, 1.533 mA). The Makefile now gives signoff one job per core, or per 1.5 GB of memory where that is less.

Before that fix, with four runs at a time, the mismatch samples at slow and fast took just over 30 minutes each and reached the bench's time-out of 30 minutes, so four of them gave no figure, and the whole CI took 7336 s.

On the drawn slice the converter simulates make extract's netlist, in which the same groups are merged (92 instances and 882 capacitors a slice). One adc_ramp run at tt (`signoff sim signoff/adc.toml adc_ramp --corner tt`, four runs of it and four slice_hold searches sharing eight cores) then held at most 1.09 GB and took 1792 s of CPU, which passed the bench's time-out of 30 minutes for two of its mismatch samples. adc_ramp now has 75 minutes and adc_vdd_ramp 150.
