# Ideal wire loads in the ladder's schematic

The first LVS of the drawn ladder (`signoff run signoff/ladder.toml --only lvs`) failed before any matching: analog/ladder.sp held seventeen ideal capacitors, cwire_refn, cwire_tap1 to cwire_tap15 and cwire_refp, 6 fF each from the estimate of about 60 um of joint wiring, and signoff refuses a schematic with elements that cannot be drawn.

Fix: the cwire lines are gone from analog/ladder.sp, and the ladder's loads come from its extraction, in the converter's benches too (the ladder's layout key in signoff/adc.toml). The drawn joints are metal1 plates over the facing pads of two segments with a metal3 wire down to the slice side, so the extraction gives each tap about 40.5 fF to vss and refp and refn about 31.3 fF, with 0.44 fF between neighbouring joints (677.9 fF of wiring in all), several times the estimate. The top level's 3 fF a tap in scripts/gen_adc.py was a separate estimate of the wire from the ladder to the slices. With the core drawn, that wire is the core's extraction less the ladder's and the slices' own (analog/wire_loads.txt, about 1.9 fF a tap).
