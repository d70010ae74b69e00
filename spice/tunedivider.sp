* Tuning reference divider

.subckt tunedivider vref vthreshold enableb vdd vss ratio=1.0060

* Size the string
* One 62.5 kohm unit is the string's step: four units set vref near vdd/4
* below the threshold tap, and ratio sets the threshold's share above vref.
* The string draws 1.2 uA at tt. The decision compares only ratios of this
* string, so its absolute value and the switch's Ron on the top drop out.
.param length_unit = {(62.5k - 70) * 1.012e-6 / 260}
.param length_ratio = {((ratio - 1) * 4 * 62.5k - 70) * 1.012e-6 / 260}
.param length_rest = {((1 - (ratio - 1) * 4) * 62.5k - 70) * 1.012e-6 / 260}

* Switch the string off
* The switch sits on the top, so its Ron moves vref but not the threshold's ratio,
* and a 1 um length keeps its leakage low once the loop is done.
xswitch top enableb vdd vdd sg13_lv_pmos w=1u l=1u

* Drop from the top to the threshold
xrtop1 top top1 vss rppd w=1u l={length_unit}
xrtop2 top1 top2 vss rppd w=1u l={length_unit}
xrtop3 top2 top3 vss rppd w=1u l={length_unit}
xrtop4 top3 top4 vss rppd w=1u l={length_unit}
xrtop5 top4 top5 vss rppd w=1u l={length_unit}
xrtop6 top5 top6 vss rppd w=1u l={length_unit}
xrtop7 top6 top7 vss rppd w=1u l={length_unit}
xrtop8 top7 top8 vss rppd w=1u l={length_unit}
xrtop9 top8 top9 vss rppd w=1u l={length_unit}
xrtop10 top9 top10 vss rppd w=1u l={length_unit}
xrtop11 top10 top11 vss rppd w=1u l={length_unit}
xrrest top11 vthreshold vss rppd w=1u l={length_rest}

* Drop from the threshold to vref
xrratio vthreshold vref vss rppd w=1u l={length_ratio}

* Drop from vref to ground
xrbottom1 vref bottom1 vss rppd w=1u l={length_unit}
xrbottom2 bottom1 bottom2 vss rppd w=1u l={length_unit}
xrbottom3 bottom2 bottom3 vss rppd w=1u l={length_unit}
xrbottom4 bottom3 vss vss rppd w=1u l={length_unit}

* Filter both taps
* 0.5 pF on each tap (18 um squares) holds the comparator's kickback below
* 0.1 mV, and the taps settle with about 0.1 us against the 2 us settle phase.
xcthreshold vthreshold vss cap_cmim w=18u l=18u
xcvref vref vss cap_cmim w=18u l=18u

.ends tunedivider
