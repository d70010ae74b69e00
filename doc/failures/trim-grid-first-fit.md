# First trim grid missed the typical corner by a code

The first banks were sized from the ideal capacitances less ΣG/ωu with ωu taken as 25 MHz, with a 7% step and the typical corner between codes 3 and 4. The first search at tt found the 1 MHz mode's centre at 1.065 MHz on code 3 and 0.991 MHz on code 4, so the typical need fell at code 3.86, and the steps were 7.4% of the bank there. The OTAs' real loading differs from the estimate, and the switches and wiring add their own capacitance.

The fix refits the grid from the measured codes, as the plan requires: the reciprocal of the centre frequency is linear in the code, so the base and step of every section were scaled to put the typical corner on code 3 with steps of 6% of the bank at code 3 (`spice/pole1.sp` to `spice/pole3.sp`).
