# Memory of the whole-converter runs

The first whole sign-off run started all twelve adc_ramp runs, the power-up run and the slice benches at once on eight cores with 24 GB. The kernel's out-of-memory killer stopped seven ngspice processes, among them the three nominal adc_ramp runs after 28 minutes of analysis each.

One adc_ramp run reaches 4.9 GB while it reads the netlist and holds 3.8 GB through the transient. The kit's device subcircuits carry their model bins inside the subcircuit, with parameters that depend on the instance, so ngspice keeps a copy of the bins for each of the roughly 4700 transistors. Reading the netlist alone takes about 6.5 minutes of CPU, found with a 20 ns run of the same deck.

Merging the parallel trim units into multi-finger devices would cut the instance count, but the kit's corner and narrow-width terms use the total width, so a merged bit would shift differently from the single load unit at the slow and fast corners. The units stay as they are, and the Makefile gives `signoff run` one core for every 5.5 GB of memory, at most one per core (four on this machine).

With four runs at a time, the mismatch samples at slow and fast took just over 30 minutes each and reached the bench's time-out of 30 minutes, so four of them gave no figure. The adc_ramp bench now has a time-out of 90 minutes, since one run took 38 to 47 minutes of CPU with four runs sharing the machine.
