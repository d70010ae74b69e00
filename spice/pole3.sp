* licpoly complex pole section 3

* Place the trim grid
* The banks already carry the OTAs' sigma G/wu, because the grid was fitted to
* the codes that the search found with the OTAs in place: code 3 centres the
* typical corner and each step is 6% of the bank at code 3, so the ss and ff
* RC extremes land near codes 0 and 7. Drawn, with the larger Miller plates and
* lead resistor below, the section alone drifts by about 9 points from 27 to 85 C at
* ss, so cbase fell from 2.457 to 2.20 pF to keep ss_hot inside the range.
.subckt pole3 vgip vgin vgqp vgqn xip xin xqp xqn bi bq vcm mode modeb trim0 trim1 trim2 vdd vss
+ cbase=2.20p cstep=0.181p rlead=4.8k

* Integrate I
* The drawn wiring at the outputs, beside the 2 pF sampling load, took the
* differential loop to 38 deg at ff_cold, so both OTAs take 22 um Miller plates and
* a 10 um step. The larger plates slow the CM loops, which the 10 um sense plates and
* 12 um stage-2 CM plates make up, and they narrowed the band at ss_hot, which the
* banks' 4.8 kohm lead resistors widen again with their phase lead.
xotai vgip vgin xip xin cmi1 cmi1 cmi2 cmi2 bi vcm mode modeb vdd vss ota null_leg=32.365u miller_side=22u step_side=10u sense_side=10u cm2_side=12u
xbankip vgin xip modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead}
xbankin vgip xin modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead}

* Integrate Q
xotaq vgqp vgqn xqp xqn cmq1 cmq1 cmq2 cmq2 bq vcm mode modeb vdd vss ota null_leg=32.365u miller_side=22u step_side=10u sense_side=10u cm2_side=12u
xbankqp vgqn xqp modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead}
xbankqn vgqp xqn modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead}

* Couple Q into I, straight
* RIF3 = 1/(wIF*C3) = 50 kohm, the same in both modes because C halves as wIF doubles.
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
.ends pole3
