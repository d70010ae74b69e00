* licpoly complex pole section 2

* Place the trim grid
* The banks already carry the OTAs' sigma G/wu, because the grid was fitted to
* the codes that the search found with the OTAs in place: code 3 centres the
* typical corner and each step is 6% of the bank at code 3, so the ss and ff
* RC extremes land near codes 0 and 7. The drawn section's wiring put it 3.5% low
* at code 3 at tt, on the section bench, so cbase fell from 5.035 to 4.82 pF. The
* lead resistor grew from 1.1 to 2.2 kohm for the phase lead that widens the band
* at ss_hot, where the drawn wiring slows every integrator.
.subckt pole2 vgip vgin vgqp vgqn xip xin xqp xqn bi bq vcm mode modeb trim0 trim1 trim2 vdd vss
+ cbase=4.82p cstep=0.372p rlead=2.2k

* Integrate I
* Both OTAs take the 10 um stage-1 sense plates that the drawn wiring on cmsense1
* needs, as in section 1, and 15 um Miller plates, which give back the differential
* margin in the 2 MHz mode that the larger sense plates take.
xotai vgip vgin xip xin cmi1 cmi1 cmi2 cmi2 bi vcm mode modeb vdd vss ota shunt_side=14u null_leg=18u sense_side=10u miller_side=15u
xbankip vgin xip modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead}
xbankin vgip xin modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead}

* Integrate Q
xotaq vgqp vgqn xqp xqn cmq1 cmq1 cmq2 cmq2 bq vcm mode modeb vdd vss ota shunt_side=14u null_leg=18u sense_side=10u miller_side=15u
xbankqp vgqn xqp modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead}
xbankqn vgqp xqn modeb trim0 trim1 trim2 vss capbank cbase={cbase} cstep={cstep} rlead={rlead}

* Couple Q into I, straight
* RIF2 = 1/(wIF*C2) = 25 kohm, the same in both modes because C halves as wIF doubles.
* Each resistor is two straight segments in series, as drawn, and keeps the value of
* one 97.03 um resistor, since the two extra heads add what 0.27 um of body did.
xrifqp_a xqp rifqp_mid vss rppd w=1e-6 l=48.38e-6
xrifqp_b rifqp_mid vgin vss rppd w=1e-6 l=48.38e-6
xrifqn_a xqn rifqn_mid vss rppd w=1e-6 l=48.38e-6
xrifqn_b rifqn_mid vgip vss rppd w=1e-6 l=48.38e-6

* Couple I into Q, crossed
xrifip_a xip rifip_mid vss rppd w=1e-6 l=48.38e-6
xrifip_b rifip_mid vgqp vss rppd w=1e-6 l=48.38e-6
xrifin_a xin rifin_mid vss rppd w=1e-6 l=48.38e-6
xrifin_b rifin_mid vgqn vss rppd w=1e-6 l=48.38e-6
.ends pole2
