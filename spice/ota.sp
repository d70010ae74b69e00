* Two-stage Miller OTA
.subckt ota inp inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd vss
+ null_leg=22.365u shunt_side=7u sense_side=7u miller_side=14u step_side=7u cm2_side=10u

* bias diode, two matched halves
* Every mirror half is switched at its gate, so no switch drop sits in its
* current path and the density stays exact. The drivers take series switches
* at the drain instead, because their gates carry the signal.
xmbias_a ibias ibias vdd vdd sg13_lv_pmos w=4.8u l=0.3u ng=2 $ 5 uA at the drivers' density, L=0.3u for a low VSG
xmbias_b ibias biasgate_b vdd vdd sg13_lv_pmos w=4.8u l=0.3u ng=2 $ copy of half A for the 2 MHz mode
xsbias_n ibias mode biasgate_b vss sg13_lv_nmos w=0.3u l=0.13u $ gate switch, carries no DC current
xsbias_p ibias modeb biasgate_b vdd sg13_lv_pmos w=0.3u l=0.13u $ gate switch, carries no DC current
xsbias_off biasgate_b mode vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parks half B off in the 1 MHz mode

* NMOS reference for both tails
* It has its own branch, because a reference taken from a CMFB amplifier
* collapses when the outputs start high and leaves stage 1 unbiased. The source
* is one finger as wide as a bias-diode finger, because a narrow copy spread the
* tails from 5.9 to 11.1 uA over the corners.
xmnbias_source nbias ibias vdd vdd sg13_lv_pmos w=2.05u l=0.3u $ 2.3 uA, 2.05/2.4 of a bias-diode finger less its higher VDS
xmnbias_diode nbias nbias vss vss sg13_lv_nmos w=5u l=2u ng=5 $ five tail units, 0.47 uA each

* stage-2 CMFB amplifier
* A PMOS pair senses the outputs at vdd/2 and runs from the bias diode. Its
* mirror load gives the loop about 50 dB of DC gain, so the output common mode
* holds within a few millivolts however far mismatch moves the drivers' current.
* A diode load gave 16 dB, and one sample in 20 left an integrator 33 mV off.
xmcm2_tail cm2tail ibias vdd vdd sg13_lv_pmos w=0.6u l=2.4u $ about 0.16 uA, sets the CM loop's crossover near 2 MHz
xmcm2_sense cm2mirror cmsense2 cm2tail cm2tail sg13_lv_pmos w=10u l=1u ng=2 $ wide and long for weak inversion near vdd/2
xmcm2_ref cmo2 vcm cm2tail cm2tail sg13_lv_pmos w=10u l=1u ng=2 $ matched to the sense device
xmcm2_diode cm2mirror cm2mirror vss vss sg13_lv_nmos w=1u l=2u $ mirror load, long for a small offset at 0.08 uA
xmcm2_mirror cmo2 cm2mirror vss vss sg13_lv_nmos w=1u l=2u $ matched to the diode

* sense output common mode
xrsense2_p outp cmsense2 vss rhigh w=0.5u l=22.405u b=7 $ about 500 kohm in eight legs, an 8% load on the 30 kohm outputs
xrsense2_n outn cmsense2 vss rhigh w=0.5u l=22.405u b=7 $ matched to the p side
xcsense2_p outp cmsense2 cap_cmim w=7u l=7u $ smallest cmim, a lead that lifts every CM margin by about 8 deg
xcsense2_n outn cmsense2 cap_cmim w=7u l=7u $ matched to the p side

* stage-1 CMFB amplifier, two matched halves
* It holds stage 1 at the bias diode voltage, so the drivers copy the bias density.
* Half B doubles tail, pair and diode in the 2 MHz mode, so the diode keeps its
* gm per load gate and the CM loop keeps its pole and margin. The diode stack runs
* at half a load unit's current, so its pole stays above the loop's crossover with
* the drawn wiring on cmo1. Every stack device keeps the load's 0.5 um finger,
* because a 1 um finger mirrors 14 % less current into the loads.
xmcm1_tail_top_a cm1tail_a nbias cm1tail_stack_a vss sg13_lv_nmos w=3.4u l=2u ng=4 $ 0.8 uA, stacked to match the tail units despite a higher drain
xmcm1_tail_bot_a cm1tail_stack_a nbias vss vss sg13_lv_nmos w=3.4u l=2u ng=4 $ 0.8 uA, stacked to match the tail units despite a higher drain
xmcm1_tail_top_b cm1tail_b tailgate_b cm1tail_stack_b vss sg13_lv_nmos w=3.4u l=2u ng=4 $ copy of half A, off with the tail half B
xmcm1_tail_bot_b cm1tail_stack_b tailgate_b vss vss sg13_lv_nmos w=3.4u l=2u ng=4 $ copy of half A, off with the tail half B
xmcm1_sense_a cm1dummy cmsense1 cm1tail_a vss sg13_lv_nmos w=1u l=4u $ long channel keeps the loop gain and ugf moderate
xmcm1_ref_a cmo1 ibias cm1tail_a vss sg13_lv_nmos w=1u l=4u $ matched to the sense device
xmcm1_sense_b cm1dummy cmsense1 cm1tail_b vss sg13_lv_nmos w=1u l=4u $ copy of half A for the 2 MHz mode
xmcm1_ref_b cmo1 ibias cm1tail_b vss sg13_lv_nmos w=1u l=4u $ copy of half A for the 2 MHz mode
xmcm1_diode_a1 cmo1 cmo1 cm1stack_a1 vdd sg13_lv_pmos w=1u l=1u ng=2 $ stack of four double load units, 0.4 uA
xmcm1_diode_a2 cm1stack_a1 cmo1 cm1stack_a2 vdd sg13_lv_pmos w=1u l=1u ng=2 $ stack unit
xmcm1_diode_a3 cm1stack_a2 cmo1 cm1stack_a3 vdd sg13_lv_pmos w=1u l=1u ng=2 $ stack unit
xmcm1_diode_a4 cm1stack_a3 cmo1 vdd vdd sg13_lv_pmos w=1u l=1u ng=2 $ stack unit
xmcm1_diode_b1 cmo1 cm1gate_b cm1stack_b1 vdd sg13_lv_pmos w=1u l=1u ng=2 $ copy of the stack for the 2 MHz mode
xmcm1_diode_b2 cm1stack_b1 cm1gate_b cm1stack_b2 vdd sg13_lv_pmos w=1u l=1u ng=2 $ stack unit
xmcm1_diode_b3 cm1stack_b2 cm1gate_b cm1stack_b3 vdd sg13_lv_pmos w=1u l=1u ng=2 $ stack unit
xmcm1_diode_b4 cm1stack_b3 cm1gate_b vdd vdd sg13_lv_pmos w=1u l=1u ng=2 $ stack unit
xsstack_n cmo1 mode cm1gate_b vss sg13_lv_nmos w=0.3u l=0.13u $ gate switch, carries no DC current
xsstack_p cmo1 modeb cm1gate_b vdd sg13_lv_pmos w=0.3u l=0.13u $ gate switch, carries no DC current
xsstack_off cm1gate_b mode vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parks half B off in the 1 MHz mode

* match the sense-side drain to the diode side
* A drain at vdd would shift the pair's balance by its DIBL.
xmcm1_dummy_a1 cm1dummy cm1dummy cm1dummy_a1 vdd sg13_lv_pmos w=1u l=1u ng=2 $ copy of the diode stack
xmcm1_dummy_a2 cm1dummy_a1 cm1dummy cm1dummy_a2 vdd sg13_lv_pmos w=1u l=1u ng=2 $ copy of the diode stack
xmcm1_dummy_a3 cm1dummy_a2 cm1dummy cm1dummy_a3 vdd sg13_lv_pmos w=1u l=1u ng=2 $ copy of the diode stack
xmcm1_dummy_a4 cm1dummy_a3 cm1dummy vdd vdd sg13_lv_pmos w=1u l=1u ng=2 $ copy of the diode stack
xmcm1_dummy_b1 cm1dummy cm1dummygate_b cm1dummy_b1 vdd sg13_lv_pmos w=1u l=1u ng=2 $ copy of the diode stack, half B
xmcm1_dummy_b2 cm1dummy_b1 cm1dummygate_b cm1dummy_b2 vdd sg13_lv_pmos w=1u l=1u ng=2 $ copy of the diode stack, half B
xmcm1_dummy_b3 cm1dummy_b2 cm1dummygate_b cm1dummy_b3 vdd sg13_lv_pmos w=1u l=1u ng=2 $ copy of the diode stack, half B
xmcm1_dummy_b4 cm1dummy_b3 cm1dummygate_b vdd vdd sg13_lv_pmos w=1u l=1u ng=2 $ copy of the diode stack, half B
xsdummy_n cm1dummy mode cm1dummygate_b vss sg13_lv_nmos w=0.3u l=0.13u $ gate switch, carries no DC current
xsdummy_p cm1dummy modeb cm1dummygate_b vdd sg13_lv_pmos w=0.3u l=0.13u $ gate switch, carries no DC current
xsdummy_off cm1dummygate_b mode vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parks half B off in the 1 MHz mode

* sense stage-1 common mode
* The shunt plate divides the sensed common mode above about 1 MHz, which keeps the
* stage-1 CM loop clear of the stage-2 loop. Section 2, whose large banks couple the
* output common mode back into the inputs, takes a larger plate (shunt_side). The
* sense plates and resistors form a lag-lead whose lag grows with the capacitance on
* cmsense1, so the drawn sections, with about 70 fF of wiring there, take larger sense
* plates (sense_side). They load the stage-1 outputs and cost a few degrees of
* differential margin, which larger Miller plates give back.
xrsense1_p firstp cmsense1 vss rhigh w=0.5u l=24.34u b=39 $ about 2.7 Mohm in forty legs, well above the stage-1 output resistance
xrsense1_n firstn cmsense1 vss rhigh w=0.5u l=24.34u b=39 $ matched to the p side
xcsense1_p firstp cmsense1 cap_cmim w={sense_side} l={sense_side} $ bypasses the sense pole of the CM loop
xcsense1_n firstn cmsense1 cap_cmim w={sense_side} l={sense_side} $ matched to the p side
xcsense1_shunt cmsense1 vss cap_cmim w={shunt_side} l={shunt_side} $ smallest cmim in sections 1 and 3

* tail, two matched halves
xmtail_a tail_a nbias vss vss sg13_lv_nmos w=17u l=2u ng=17 $ 17 units, 8 uA, L=2u for output resistance
xmtail_b tail_b tailgate_b vss vss sg13_lv_nmos w=17u l=2u ng=17 $ copy of half A for the 2 MHz mode
xstail_n nbias mode tailgate_b vss sg13_lv_nmos w=0.3u l=0.13u $ gate switch, carries no DC current
xstail_p nbias modeb tailgate_b vdd sg13_lv_pmos w=0.3u l=0.13u $ gate switch, carries no DC current
xstail_off tailgate_b modeb vss vss sg13_lv_nmos w=0.3u l=0.13u $ parks half B off in the 1 MHz mode

* input pair, two matched halves
xmin_ap casp_a inp tail_a vss sg13_lv_nmos w=8u l=1u ng=2 $ 4 uA weak inversion, 8 um2 keeps the input near 35 fF
xmin_an casn_a inn tail_a vss sg13_lv_nmos w=8u l=1u ng=2 $ matched to xmin_ap
xmin_bp casp_b inp tail_b vss sg13_lv_nmos w=8u l=1u ng=2 $ copy of half A, off with its tail in the 1 MHz mode
xmin_bn casn_b inn tail_b vss sg13_lv_nmos w=8u l=1u ng=2 $ copy of half A, off with its tail in the 1 MHz mode

* cascode gate one VSG above the tail node
* A gate on the bias diode left the pair in triode at ss_cold, so the gate
* follows the input common mode through the tail node instead.
xmcasbias_source casgate ibias vdd vdd sg13_lv_pmos w=0.2u l=0.3u $ about 0.2 uA from the bias diode
xmcasbias_follower vss tail_a casgate vdd sg13_lv_pmos w=0.5u l=2u $ body at vdd for a VSG near 0.45 V

* cascodes, two matched halves
* Each pair half has its own cascode, so every cascode carries one half's
* current in both modes and the pair keeps its drain margin in the 2 MHz mode.
xmcas_ap firstp casgate casp_a vss sg13_lv_nmos w=8u l=1u ng=2 $ small source node keeps its pole above 200 MHz
xmcas_an firstn casgate casn_a vss sg13_lv_nmos w=8u l=1u ng=2 $ matched to xmcas_ap
xmcas_bp firstp casgate casp_b vss sg13_lv_nmos w=8u l=1u ng=2 $ copy of half A, idle with its pair in the 1 MHz mode
xmcas_bn firstn casgate casn_b vss sg13_lv_nmos w=8u l=1u ng=2 $ copy of half A, idle with its pair in the 1 MHz mode

* start-up helpers
* They take the tail current only when the inputs fall below nbias, so a dead
* state with every input at 0 V still biases stage 1 and lets stage 2 pull up.
* Each helper carries the whole tail at under 0.3 V of gate drive, so stage 1
* reaches its bias level however low the outputs start.
xmstart_ap firstp nbias tail_a vss sg13_lv_nmos w=16u l=1u ng=4 $ twice the tail's W/L, carries the tail from 0.25 V of drive
xmstart_an firstn nbias tail_a vss sg13_lv_nmos w=16u l=1u ng=4 $ matched to xmstart_ap
xmstart_bp firstp tailgate_b tail_b vss sg13_lv_nmos w=16u l=1u ng=4 $ copy for half B
xmstart_bn firstn tailgate_b tail_b vss sg13_lv_nmos w=16u l=1u ng=4 $ copy for half B

* stage-1 loads, two matched halves
xmload_ap firstp cmg1 vdd vdd sg13_lv_pmos w=2.5u l=1u ng=5 $ 5 units, 4 uA, moderate inversion for low noise
xmload_an firstn cmg1 vdd vdd sg13_lv_pmos w=2.5u l=1u ng=5 $ matched to xmload_ap
xmload_bp firstp loadgate_b vdd vdd sg13_lv_pmos w=2.5u l=1u ng=5 $ copy of half A for the 2 MHz mode
xmload_bn firstn loadgate_b vdd vdd sg13_lv_pmos w=2.5u l=1u ng=5 $ copy of half A for the 2 MHz mode
xsload_n cmg1 mode loadgate_b vss sg13_lv_nmos w=0.3u l=0.13u $ gate switch, carries no DC current
xsload_p cmg1 modeb loadgate_b vdd sg13_lv_pmos w=0.3u l=0.13u $ gate switch, carries no DC current
xsload_off loadgate_b mode vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parks half B off in the 1 MHz mode

* output drivers, two matched halves
xmdrive_ap outp firstp vdd vdd sg13_lv_pmos w=13.9u l=0.3u ng=6 $ about 15 uA, three bias halves, L=0.3u for a small gate
xmdrive_an outn firstn vdd vdd sg13_lv_pmos w=13.9u l=0.3u ng=6 $ matched to xmdrive_ap
xmdrive_bp drain_bp firstp vdd vdd sg13_lv_pmos w=13.9u l=0.3u ng=6 $ copy of half A for the 2 MHz mode
xmdrive_bn drain_bn firstn vdd vdd sg13_lv_pmos w=13.9u l=0.3u ng=6 $ copy of half A for the 2 MHz mode
xsdrive_p outp modeb drain_bp vdd sg13_lv_pmos w=4u l=0.13u $ series switch, wide for a millivolt drop at 15 uA
xsdrive_n outn modeb drain_bn vdd sg13_lv_pmos w=4u l=0.13u $ matched to xsdrive_p

* output sinks, two matched halves
xmsink_ap outp cmg2 vss vss sg13_lv_nmos w=40u l=2u ng=8 $ 8 units of 5 um, L=2u for output resistance
xmsink_an outn cmg2 vss vss sg13_lv_nmos w=40u l=2u ng=8 $ matched to xmsink_ap
xmsink_bp outp sinkgate_b vss vss sg13_lv_nmos w=40u l=2u ng=8 $ copy of half A for the 2 MHz mode
xmsink_bn outn sinkgate_b vss vss sg13_lv_nmos w=40u l=2u ng=8 $ copy of half A for the 2 MHz mode
xssink_n cmg2 mode sinkgate_b vss sg13_lv_nmos w=0.3u l=0.13u $ gate switch, carries no DC current
xssink_p cmg2 modeb sinkgate_b vdd sg13_lv_pmos w=0.3u l=0.13u $ gate switch, carries no DC current
xssink_off sinkgate_b modeb vss vss sg13_lv_nmos w=0.3u l=0.13u $ parks half B off in the 1 MHz mode

* Miller plates around the sinks
* A plate from each output to the sink gates splits the stage-2 CM loop's poles,
* so that loop crosses below the stage-1 loop with its margin, whatever the bank.
* In the differential mode the sink gates stay still and each plate is a load.
xccm2_p cmg2 outp cap_cmim w={cm2_side} l={cm2_side} $ about 0.16 pF, the 7 um plate left the mirror-loaded loop 33 deg at ff_cold
xccm2_n cmg2 outn cap_cmim w={cm2_side} l={cm2_side} $ matched to the p side

* Miller compensation with nulling resistor
* Section 3 drives the 2 pF sampling load through 1 kohm and takes longer legs
* (null_leg) for a lower zero. Section 2, whose large banks leave its loop
* crossing at the OTA's own fu in the 2 MHz mode, takes shorter legs for a lower
* crossover, because a larger Miller step would narrow its band at ss_hot.
* Section 1, whose 12.5 kohm input gives its integrators the largest
* sigma G/(C wu), takes smaller plates (miller_side) for a higher fu, so that its
* centre drifts less with the pair's gm over temperature.
xrnull_p outp millerp vss rppd w=1u l={null_leg} b=1 $ about 12 kohm in two legs, a left-half-plane zero near the second pole
xrnull_n outn millern vss rppd w=1u l={null_leg} b=1 $ matched to the p side
xcmiller_p firstp millerp cap_cmim w={miller_side} l={miller_side} $ 0.29 pF at 14 um sets fu near 25 MHz with the replica load
xcmiller_n firstn millern cap_cmim w={miller_side} l={miller_side} $ matched to the p side

* Miller step for the 2 MHz mode
* The resistive replica load costs relatively less fu when gm2 doubles, so a
* little more Miller capacitance keeps fu at twice its 1 MHz value.
* In the 1 MHz mode the step is shorted rather than left floating. Section 1, with
* its smaller Miller plates, takes a larger step (step_side) for its 2 MHz margin.
xscomp_np firstp mode compstep_p vss sg13_lv_nmos w=6u l=0.13u $ wide, its resistance adds to the step resistor at ss_cold
xscomp_pp firstp modeb compstep_p vdd sg13_lv_pmos w=6u l=0.13u $ wide, its resistance adds to the step resistor at ss_cold
xscomp_nn firstn mode compstep_n vss sg13_lv_nmos w=6u l=0.13u $ wide, its resistance adds to the step resistor at ss_cold
xscomp_pn firstn modeb compstep_n vdd sg13_lv_pmos w=6u l=0.13u $ wide, its resistance adds to the step resistor at ss_cold
xsshort_np compstep_p modeb stepmid_p vss sg13_lv_nmos w=0.3u l=0.13u $ shorts the idle step
xsshort_pp compstep_p mode stepmid_p vdd sg13_lv_pmos w=0.3u l=0.13u $ shorts the idle step
xsshort_nn compstep_n modeb stepmid_n vss sg13_lv_nmos w=0.3u l=0.13u $ shorts the idle step
xsshort_pn compstep_n mode stepmid_n vdd sg13_lv_pmos w=0.3u l=0.13u $ shorts the idle step
xcstep_p compstep_p stepmid_p cap_cmim w={step_side} l={step_side} $ 0.08 pF at 7 um centres the bandwidth ratio over the corners
xcstep_n compstep_n stepmid_n cap_cmim w={step_side} l={step_side} $ matched to the p side
xrstep_p outp stepmid_p vss rppd w=1u l=1u $ about 0.3 kohm in series with the switch resistance
xrstep_n outn stepmid_n vss rppd w=1u l=1u $ matched to the p side

.ends ota
