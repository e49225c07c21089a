# Co-simulated logic runs once a process

The first slice_cal deck calibrated in one transient and then ran the fine threshold search as a second transient in the same ngspice process. The second analysis never finished. ngspice printed "This VVP simulation has already run and can not be reused", reported 0 inputs and 0 outputs for the d_cosim instance, and the run stopped at its time-out.

The Icarus interface of ngspice 45 loads the compiled design once a process and cannot start it again, so a deck with d_cosim can hold only one analysis.

slice_cal and slice_hold are therefore command benches. The script meas/slice_search.py writes one deck for each step of the search from benches/slice_search.sp, with the header and cells that signoff supplies, and runs ngspice once for each. Every step starts the logic from reset. Steps after the calibration load the codes through trim_load, and the script checks that the slice holds the loaded code. The header and the netlist are the same in every step, so the mismatch draw of a sample is the same too.
