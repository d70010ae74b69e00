# Tuning loop's code edges moved with the comparator

The divider's threshold ratio was first set to 1.0114 from the replica's voltages at the strobe with a comparator stand-in that loaded the bank with nothing. The auto-zeroed comparator then loaded the bank and stored its offset at 0 V, and the boundary bench found every code edge 0.65 to 0.75 % of RC away from its ideal at tt, more than the 0.5 % budget.

The ratio was lowered to 1.0045, which put the edges 2/3 and 3/4 within 0.05 % but left the upper edges 0.25 to 0.35 % off, because the edges spread with the code. At 1.0060 the spread is centred, and the boundary bench at tt finds every edge within about 0.25 % (`spice/tune.sp`, `spice/tunedivider.sp`).
