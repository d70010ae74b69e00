* RC tuning loop, analog part

.subckt tune code0 code1 code2 discharge integrate strobe enable decision itune vdd vss
+ cbase=2.143p cstep=0.165p rlead=2.8k ratio=1.0060 rrep=370k

* Invert enable
xinvn enableb enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp enableb enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* Take the bias from the filter's bias block
* The bias block sinks 1 uA from itune while enable is high. The diode feeds
* the amplifier's tail and the comparator, and is pulled to vdd when off. The
* switch is 4 um long because the whole supply sits across it after done.
xbiasdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u
xbiasswitch pbias enable itune vss sg13_lv_nmos w=1u l=4u
xbiasoff pbias enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* Divide the supply
xdivider vref vthreshold enableb vdd vss tunedivider ratio={ratio}

* Convert vref to the charging current
xcurrent vref icopy pbias enableb vdd vss tunecurrent rrep={rrep}

* Steer and reset
xswitch icopy vc integrate discharge vdd vss tuneswitch

* Hold the replica bank
* Section 1's bank less half a step in the 1 MHz mode, so the SAR rounds to
* the nearest code instead of flooring. The lead resistor's drop is a fixed
* share of vc that folds into ratio.
xbank vc vss vdd code0 code1 code2 vss capbank cbase={cbase - cstep / 2} cstep={cstep} rlead={rlead} split=0.07

* Compare against the threshold
xcomparator vc vthreshold discharge strobe decision pbias vdd vss tunecomparator

.ends tune
