# Redundant trim bit

With six binary bits the step from code 31 to 32 exchanges every switched unit of both banks. The load units run near weak inversion, so that exchange carries a random error of the order of the step itself. slice_msb_step at tt over 16 samples put it at 0.125 to 3.975 mV (sigma 1.10 mV) against 1.075 to 1.775 mV for the step below. An offset that falls into such a gap is left with up to the gap less half a step, and residual_offset at tt held only 0.125 mV inside its limit.

Each bank now has a seventh bit of weight 8, so the weights are 32, 16, 8, 8, 4, 2 and 1. After each of the first three decisions the bits still to come exceed that decision's weight by 7 units, which covers several sigma of the exchange's error, and the bits below recover it. The fixed loads were cut from 57 to 53 units, so the mid-scale load (53 plus 35.5 units) and the step stay where they were. The search puts bit 6 on trial first from the reset pattern 1000000 and takes one more trial, 29 cycles in all.

slice_cal over 16 samples (schematic, `signoff sim signoff/adc.toml slice_cal --corner tt,slow,fast --samples 16`) now reads at most 0.825, 0.875 and 1.025 mV at tt, slow and fast, against 2.375, 2.025 and 1.225 mV with six bits.
