# Bias current too flat over temperature

The first bias used a 40/0.5 um nfet_01v8_lvt (four fingers) as the Vgs device with about 20 kOhm of res_high_po. At tt the nbias current moved from 23.1 uA at -40 C to 17.6 uA at 125 C around 20.9 uA at 27 C, which is close to T^-0.4 on the cold side and T^-0.6 on the hot side. The preamplifier relies on a current that falls about as T^-0.7, so that the pair's Id/gm, and with it the trim step, holds within about 10 % over temperature.

The device ran too high in moderate inversion. Its Vgs then carries a large overdrive share whose temperature coefficient partly cancels that of the threshold, while the resistor adds about +0.05 %/K of its own.

The Vgs device was widened to 80/0.5 um (eight fingers of 10 um), and each resistor unit was shortened to l = 20 um to return to 25 uA a branch. The current now falls as about T^-0.46 from 27 C to -40 C and T^-0.72 from 27 C to 125 C, and stays within +14 % and -19 % of its 27 C value at tt, ss and ff. A 160/0.5 um device was also tried. It steepened the hot side to T^-0.8 and left the current 21 % low at 125 C, so it was not kept.
