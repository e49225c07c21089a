# Search runs that hang in a folder with capitals

slice_cal run from a working copy under a folder named with capitals never finished: every ngspice run of the search stood at 0 s of CPU, and its log held "/work/scratch/unitc/build/logic/adc_logic_cosim_1.vvp: Unable to open input file." for an image that lies under .../unitC/.... ngspice lowercases the path in the d_cosim sim_args, so Icarus could not open the logic image, and ngspice then waited for the logic. signoff's own decks were not hit, since signoff links the image into each run folder under a lowercase name.

Fix: meas/slice_search.py links the logic image into its run folder as cosim_1.vvp and names that link in sim_args, and fails if the search deck does not name the image it expects (tests/test_slice_search.py). slice_cal at tt (`signoff sim signoff/adc.toml slice_cal --corner tt --samples 0`, schematic) then ran from a copy of the project under a folder with capitals: code 31, 0.225 mV left.
