# Ladder loaded through the vin switches during calibration

The first T-switch held its midpoint on the tap while cal was high. With vin at 0 V the vin-side native device then has its gate and source at 0 V, and a native device still conducts there. Every slice drew current from its tap through the midpoint device into the vin pin. The whole top's operating point put 0.14 mA (slow) to 0.75 mA (fast) into vin, the middle taps sagged by 24 mV at slow and 108 mV at fast, and the lower taps lost their order. Each slice was therefore trimmed up to 8.7 LSB below the common mode at which it converts. The single-slice bench did not show it, since it holds one slice behind a fixed Thevenin resistance.

The midpoint is now pulled to VDD by a pfet_01v8 0.84/0.15 um gated by calb, in place of the native device to the tap. The vin-side leak then comes from the supply, and the inp-side native sees about -0.8 V of Vgs and is off. The negative input's dummy path takes the same pfet in its calibration state.

benches/adc_op.sp prints every tap of the whole top in conversion (vin at 0.9 V) and in calibration with vin at 0 V and at VDD. At fast (review run on the schematic) every tap stays within 0.05 uV of its conversion value. The vin pin now sources 1.08 mA at fast with vin at 0 V during calibration, current that flows from VDD through the fifteen vin-side natives. No current flows with vin at VDD. The results at every corner and crossing are in doc/review/review-r16.txt.

## The same leak in conversion

The tap side of the input kept a single native device from tap to inp, gated by cal. In conversion its gate sits at 0 V, and with vin near 0 V its source, on the inp side, is near 0 V too, where a native device still conducts. Every slice then drew current from its tap into the vin pin. With vin at 0 V after calibration the whole top's operating point (adc_op at tt on the schematic, before the fix) put 0.30 mA into the vin pin out of the ladder, the middle tap sagged by 47 mV, and the currents of refp and refn differed by 0.30 mA. The codes stayed 0, which is right, but the reference pins carried the disturbance. The adc_vin_return run at tt showed taps 1, 8 and 15 low by 16.5, 47.0 and 17.1 mV while vin was at 0 V, back within 0.02 mV at the first rising edge after vin stepped into the window, and no wrong code after the step.

The tap side is now a T-switch like the vin side, with two natives in series (xs4 and xs5) gated by cal and their midpoint tmid pulled to VDD by a pfet_01v8 0.84/0.15 um (xs6) while cal is low. A low vin now draws its leak from VDD through xs6 and xs5, and xs4 sees about -0.9 V and is off. The negative input carries the same devices in their calibration states (xd4 and xd5 on, xd6 off at dtmid), so inp and inn still see equal devices.

With the fix, adc_op (`make review-r32`, schematic) leaves every tap within 0.09 mV of its value with vin in the window, in conversion with vin at 0 V, 0.8 V, 1.0 V and VDD and in calibration with vin at 0 V and VDD, at tt, slow, fast and the three crossings. The largest shift is in calibration at fast_highres, where the leakage of the off devices at 125 C puts about 1 uA from VDD into the ladder. With vin at 0 V in conversion the vin pin now sources 0.44 mA at tt and 0.72 mA at fast from VDD. adc_vin_return at tt shows the taps within 0.001 mV while vin is at 0 V and every code after the steps right.
