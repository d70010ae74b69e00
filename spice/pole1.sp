* licpoly complex pole section 1

* Place the trim grid
* The banks already carry the OTAs' sigma G/wu, because the grid was fitted to
* the codes that the search found with the OTAs in place: code 3 centres the
* typical corner and each step is 6% of the bank at code 3, so the ss and ff
* RC extremes land near codes 0 and 7. The section bench, which trims section 1
* alone, set cbase and split: the split of 7% lifts the 2 MHz mode, which sat
* 3.1% below the 1 MHz mode, and cbase centres the ss and ff ends of the range.
* The dense bank's short plate wiring trims less than the first layout's did, so
* cstep grew from 0.157 to 0.165 pF to keep the ff_cold end inside the range.
.subckt pole1 vgip vgin vgqp vgqn xip xin xqp xqn bi bq vcm mode modeb trim0 trim1 trim2 vdd vss
+ cbase=2.143p cstep=0.165p rlead=2.8k split=0.07

* Integrate I
* Both OTAs take 10 um stage-1 sense plates, which the drawn wiring on cmsense1 needs,
* 11 um Miller plates, which cut the centre's drift over temperature, and a 10 um
* Miller step, which keeps the 2 MHz mode's margin with the smaller plates.
xotai vgip vgin xip xin cmi1 cmi1 cmi2 cmi2 bi vcm mode modeb vdd vss ota sense_side=10u miller_side=11u step_side=10u
xbankip vgin xip modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead} split={split}
xbankin vgip xin modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead} split={split}

* Integrate Q
xotaq vgqp vgqn xqp xqn cmq1 cmq1 cmq2 cmq2 bq vcm mode modeb vdd vss ota sense_side=10u miller_side=11u step_side=10u
xbankqp vgqn xqp modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead} split={split}
xbankqn vgqp xqn modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead} split={split}

* Couple Q into I, straight
* RIF1 = 1/(wIF*C1) = 50 kohm, the same in both modes because C halves as wIF doubles.
* Each resistor is two straight segments in series, as drawn, and keeps the value of
* one 194.34 um resistor, since the two extra heads add what 0.27 um of body did.
xrifqp_a xqp rifqp_mid vss rppd w=1e-6 l=97.035e-6
xrifqp_b rifqp_mid vgin vss rppd w=1e-6 l=97.035e-6
xrifqn_a xqn rifqn_mid vss rppd w=1e-6 l=97.035e-6
xrifqn_b rifqn_mid vgip vss rppd w=1e-6 l=97.035e-6

* Couple I into Q, crossed
xrifip_a xip rifip_mid vss rppd w=1e-6 l=97.035e-6
xrifip_b rifip_mid vgqp vss rppd w=1e-6 l=97.035e-6
xrifin_a xin rifin_mid vss rppd w=1e-6 l=97.035e-6
xrifin_b rifin_mid vgqn vss rppd w=1e-6 l=97.035e-6
.ends pole1
