# IM3 bench drove its tones around 0 V

The first IM3 run at tt read -42.4 dBc, but its output tones were 14 to 15 mV instead of the 100 mV that the bench sets from the .ac gain. Each input side was two SIN sources in series, and the first carried vdd/2 as its `dc` value with a sine offset of 0. A SIN source's `dc` value applies to the operating point alone, so in the transient the inputs swung around 0 V, the input common mode fell by 0.6 V and the filter ran far from its bias.

The fix gives the first source of each pair vdd/2 as its sine offset. The bench now also fails its run when the smaller output tone is more than 10% away from 100 mV, so a drive that misses its level can no longer produce a figure.
