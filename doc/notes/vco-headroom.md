# vco: starving bias headroom

The first cut biased the p-side starvers from a diode on the kit's pfet_01v8 at L = 0.3 um. In development sweeps of the vco alone (schematic, 10 fF on out, tt_27C_1v80) the diode node vp sat at 0.45 to 0.58 V, because this pfet needs about 1.2 V of gate drive for 50 uA. The control device drains into vp. At vctrl = 1.2 V it was left with about 0.2 V from drain to source, at the edge of triode, and its slope fell from 22 uA/V to 11 uA/V between 1.2 and 1.4 V. At 1.71 V the margin would have been gone.

The p-side diode, copy and starvers are now pfet_01v8_lvt at L = 0.35 um, the shortest length that device allows. vp now sits near 1.0 V at tt and 0.9 V at ss_125C_1v71, which keeps the control device in saturation up to 1.2 V. The n-side starvers keep L = 0.3 um.
