# Ladder loaded through the vin switches during calibration

The first T-switch held its midpoint on the tap while cal was high. With vin at 0 V the vin-side native device then has its gate and source at 0 V, and a native device still conducts there. Every slice drew current from its tap through the midpoint device into the vin pin. The whole top's operating point put 0.14 mA (slow) to 0.75 mA (fast) into vin, the middle taps sagged by 24 mV at slow and 108 mV at fast, and the lower taps lost their order. Each slice was therefore trimmed up to 8.7 LSB below the common mode at which it converts. The single-slice bench did not show it, since it holds one slice behind a fixed Thevenin resistance.

The midpoint is now pulled to VDD by a pfet_01v8 0.84/0.15 um gated by calb, in place of the native device to the tap. The vin-side leak then comes from the supply, and the inp-side native sees about -0.8 V of Vgs and is off. The negative input's dummy path takes the same pfet in its calibration state.

benches/adc_op.sp prints every tap of the whole top in conversion (vin at 0.9 V) and in calibration with vin at 0 V and at VDD. At fast (review run on the schematic) every tap stays within 0.05 uV of its conversion value. The vin pin now sources 1.08 mA at fast with vin at 0 V during calibration, current that flows from VDD through the fifteen vin-side natives. No current flows with vin at VDD. The results at every corner and crossing are in doc/review/review-r16.txt.
