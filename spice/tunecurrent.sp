* Tuning V-to-I converter

.subckt tunecurrent vref icopy pbias enableb vdd vss rrep=370k

* Size the replica resistor
* Rrep has the filter's rppd width, so Rrep*Crep tracks RIF*C. 370 kohm sets
* Iref near 0.8 uA with vref at 0.3 V.
.param length_rep = {(rrep - 70) * 1.012e-6 / 260}
xrrep x vss vss rppd w=1u l={length_rep}

* Bias the amplifier's tail
* A copy of the 1 uA bias diode, enough to slew the compensation capacitor
* within the settle phase.
xtail tail pbias vdd vdd sg13_lv_pmos w=2u l=4u

* Compare x with vref
* The inputs sit at 0.3 V, so the pair is PMOS. 10u/5u devices hold the
* offset down while their gate capacitance keeps the pole at x near 1 MHz.
xinx mirror x tail vdd sg13_lv_pmos w=10u l=5u
xinref gate vref tail vdd sg13_lv_pmos w=10u l=5u

* Load the pair with a mirror
xloaddiode mirror mirror vss vss sg13_lv_nmos w=4u l=10u
xloadout gate mirror vss vss sg13_lv_nmos w=4u l=10u

* Force Iref through Rrep
* Long devices keep the copy's ratio within 0.3% while its drain ramps from
* 0 to 0.4 V against the 0.3 V of x. The 200 kohm rppd in each source cuts
* the devices' gm, lowers the loop gain, sets the ratio by matched resistors
* more than by thresholds, and brings the gate near the mirror's diode.
.param length_degeneration = {(200k - 70) * 1.012e-6 / 260}
xrforce supplyforce sforce vss rppd w=1u l={length_degeneration}
xforce x gate sforce vdd sg13_lv_pmos w=4u l=20u
xrcopy supplycopy scopy vss rppd w=1u l={length_degeneration}
xcopy icopy gate scopy vdd sg13_lv_pmos w=4u l=20u

* Compensate the loop
* The gate's capacitance to vdd sets the dominant pole. x has the second pole
* from Rrep and the pair's gate capacitance near 1 MHz, so the loop crosses
* over near 0.25 MHz and settles in the 4 us settle phase.
xcompensation vdd gate cap_cmim w=50u l=50u

* Power down
* Open both legs at the supply and pull the gate to vss. Pulling the gate to
* vdd instead leaves a path from the gate through the input pair, whose gates
* sit at 0 V when off, into the mirror load. With the gate left floating, the
* legs and the compensation capacitor decay for several microseconds and draw
* tens of nA from vdd meanwhile. Each supply switch adds about 2% to its leg,
* the same in both, and its 0.5 um length holds its leakage after done well
* below a minimum device's.
xswitchforce supplyforce enableb vdd vdd sg13_lv_pmos w=2u l=0.5u
xswitchcopy supplycopy enableb vdd vdd sg13_lv_pmos w=2u l=0.5u
xgateoff gate enableb vss vss sg13_lv_nmos w=0.5u l=0.5u

* Empty both legs
* The legs' source nodes otherwise fall through the PMOS in weak inversion for
* microseconds, and their junctions draw from vdd while they fall.
xforceoff supplyforce enableb vss vss sg13_lv_nmos w=0.5u l=0.5u
xcopyoff supplycopy enableb vss vss sg13_lv_nmos w=0.5u l=0.5u

.ends tunecurrent
