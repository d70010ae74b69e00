* Auto-zeroed tuning comparator
.subckt tunecomparator inp inn autozero strobe decision pbias vdd vss

* Three resistor-loaded PMOS stages, each with its output offset stored on the
* capacitors behind it, feed a flipped StrongARM latch and a NAND latch. During
* auto-zero the replica bank holds inp at 0 V, so the first stage's inn gate is
* tied to inp rather than inp's gate to inn. Then inp carries no switch and takes
* no charge when the integration starts. The floating storage nodes are clamped
* to inn, which sits at the later stages' and the latch's input level and costs
* no reference current.

* Mirror the stage tails from pbias
xmtail_first first_tail pbias vdd vdd sg13_lv_pmos w=4u l=4u $ 2 uA, twice the w=2u l=4u diode
xmtail_second second_tail pbias vdd vdd sg13_lv_pmos w=4u l=4u $ 2 uA, matched to the first tail
xmtail_third third_tail pbias vdd vdd sg13_lv_pmos w=4u l=4u $ 2 uA, matched to the first tail

* Decouple inn
* A plate, not a PMOS gate, because a thin-oxide gate leaks some nA at 85 C and
* shifts the threshold through the divider's 100 kohm.
xcinn inn vss cap_cmim w=18u l=18u $ about 0.5 pF, settles 100 kohm in 50 ns

* Switch the first stage's inn gate
xsgate_zero gate_inn zero_gate inp vss sg13_lv_nmos w=0.15u l=0.13u $ ties the gate to inp at 0 V during auto-zero
xsgate_compare gate_inn compare_gate inn vss sg13_lv_nmos w=0.3u l=0.13u $ gate to inn outside auto-zero

* Amplify in the first stage
* The bodies sit on the tail, so the source rides the inputs without body effect
* and the tail keeps its margin at ss_cold. The loads drop only 0.15 V, because
* the pair must stay saturated with its gates at 0 V during auto-zero.
xmfirst_inp first_minus inp first_tail first_tail sg13_lv_pmos w=4u l=0.5u $ 2 um2 on the bank, under 1% of Crep
xmfirst_inn first_plus gate_inn first_tail first_tail sg13_lv_pmos w=4u l=0.5u $ matched to xmfirst_inp
xrfirst_minus first_minus vss vss rhigh w=0.5u l=50u $ about 150 kohm, small and fast, gain 3.4
xrfirst_plus first_plus vss vss rhigh w=0.5u l=50u $ matched to xrfirst_minus

* Store the first stage's offset
* The top plate faces the floating gate and the bottom plate the driven output.
xcfirst_plus second_gate_plus first_plus cap_cmim w=10u l=10u $ 150 fF against the second stage's Miller load
xcfirst_minus second_gate_minus first_minus cap_cmim w=10u l=10u $ matched to xcfirst_plus
xsclamp_second_plus second_gate_plus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ smallest switch for the least injected charge
xsclamp_second_minus second_gate_minus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus

* Amplify in the second stage
* rppd loads keep the gain at ff_hot, where rhigh loses 45% a stage, and keep
* the chain's delay within about 10% over the corners. Their 0.2 V drop bounds
* the swing of the next storage nodes, which stay above vss at ss_cold.
xmsecond_minus second_plus second_gate_minus second_tail second_tail sg13_lv_pmos w=2u l=0.25u $ weak inversion, its offset is stored
xmsecond_plus second_minus second_gate_plus second_tail second_tail sg13_lv_pmos w=2u l=0.25u $ matched to xmsecond_minus
xrsecond_plus second_plus vss vss rppd w=0.5u l=389u $ about 200 kohm, gain 3.9
xrsecond_minus second_minus vss vss rppd w=0.5u l=389u $ matched to xrsecond_plus

* Store the second stage's offset
xcsecond_plus third_gate_plus second_plus cap_cmim w=10u l=10u $ matched to xcfirst_plus
xcsecond_minus third_gate_minus second_minus cap_cmim w=10u l=10u $ matched to xcfirst_plus
xsclamp_third_plus third_gate_plus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus
xsclamp_third_minus third_gate_minus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus

* Amplify in the third stage
xmthird_minus third_plus third_gate_minus third_tail third_tail sg13_lv_pmos w=2u l=0.25u $ matched to xmsecond_minus
xmthird_plus third_minus third_gate_plus third_tail third_tail sg13_lv_pmos w=2u l=0.25u $ matched to xmsecond_minus
xrthird_plus third_plus vss vss rppd w=0.5u l=389u $ matched to xrsecond_plus
xrthird_minus third_minus vss vss rppd w=0.5u l=389u $ matched to xrsecond_plus

* Store the third stage's offset
xcthird_plus latch_gate_plus third_plus cap_cmim w=10u l=10u $ 150 fF against the latch's 4 um2 gates
xcthird_minus latch_gate_minus third_minus cap_cmim w=10u l=10u $ matched to xcthird_plus
xsclamp_latch_plus latch_gate_plus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus
xsclamp_latch_minus latch_gate_minus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus

* Latch on the strobe
* The flipped StrongARM's PMOS inputs take the low input level. Its outputs rest
* at vss and the side whose gate is lower rises, so the minus gate drives the set
* side. A long tail switch limits the current. With a strong switch the pair ran
* in strong inversion at ff_hot and pinned its drains at vdd before the outputs
* split, which left the decision to the cross-coupled devices. A tail mirrored
* from pbias limited the current too, but it kicked pbias and with it every
* stage's tail and both inputs.
xmlatch_tail latch_tail strobe_bar vdd vdd sg13_lv_pmos w=1u l=2u $ clocked tail, long to limit its current
xmlatch_minus latch_drain_set latch_gate_minus latch_tail vdd sg13_lv_pmos w=8u l=0.5u $ 4 um2, its offset is divided by the stages' gain
xmlatch_plus latch_drain_reset latch_gate_plus latch_tail vdd sg13_lv_pmos w=8u l=0.5u $ matched to xmlatch_minus
xmcross_set_p latch_set latch_reset latch_drain_set vdd sg13_lv_pmos w=2u l=0.5u $ cross-coupled pair
xmcross_reset_p latch_reset latch_set latch_drain_reset vdd sg13_lv_pmos w=2u l=0.5u $ matched to xmcross_set_p
xmcross_set_n latch_set latch_reset vss vss sg13_lv_nmos w=1u l=0.5u $ cross-coupled pair
xmcross_reset_n latch_reset latch_set vss vss sg13_lv_nmos w=1u l=0.5u $ matched to xmcross_set_n
xsclear_set latch_set strobe_bar vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears while strobe is low
xsclear_reset latch_reset strobe_bar vss vss sg13_lv_nmos w=0.3u l=0.13u $ matched to xsclear_set
xsclear_drain_set latch_drain_set strobe_bar vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the inner node
xsclear_drain_reset latch_drain_reset strobe_bar vss vss sg13_lv_nmos w=0.3u l=0.13u $ matched to xsclear_drain_set

* Buffer the latch outputs
* Equal inverters give both sides the same load whatever the held decision, so
* the last decision leaves no offset behind.
xmbuffer_set_p set_bar latch_set vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbuffer_set_n set_bar latch_set vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbuffer_reset_p reset_bar latch_reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbuffer_reset_n reset_bar latch_reset vss vss sg13_lv_nmos w=0.3u l=0.13u

* Hold the decision
xmnand_set_pa held set_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnand_set_pb held held_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnand_set_na held set_bar nand_set_mid vss sg13_lv_nmos w=0.6u l=0.13u
xmnand_set_nb nand_set_mid held_bar vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnand_reset_pa held_bar reset_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnand_reset_pb held_bar held vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnand_reset_na held_bar reset_bar nand_reset_mid vss sg13_lv_nmos w=0.6u l=0.13u
xmnand_reset_nb nand_reset_mid held vss vss sg13_lv_nmos w=0.6u l=0.13u

* Drive the decision
xmout_p decision held_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
xmout_n decision held_bar vss vss sg13_lv_nmos w=0.5u l=0.13u

* Invert the strobe
xmstrobe_p strobe_bar strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xmstrobe_n strobe_bar strobe vss vss sg13_lv_nmos w=0.5u l=0.13u

* Delay auto-zero
* Two long inverters give the input switches 0.7 ns of non-overlap, so inn
* never shorts to the bank as the integration starts.
xmdelay_first_p zero_late_bar autozero vdd vdd sg13_lv_pmos w=0.3u l=1u
xmdelay_first_n zero_late_bar autozero vss vss sg13_lv_nmos w=0.15u l=1u
xmdelay_second_p zero_late zero_late_bar vdd vdd sg13_lv_pmos w=0.3u l=1u
xmdelay_second_n zero_late zero_late_bar vss vss sg13_lv_nmos w=0.15u l=1u

* Gate the zero switch
* It closes late and opens early, after the clamps have opened.
xmzero_nand_pa zero_gate_bar autozero vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmzero_nand_pb zero_gate_bar zero_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmzero_nand_na zero_gate_bar autozero zero_nand_mid vss sg13_lv_nmos w=0.3u l=0.13u
xmzero_nand_nb zero_nand_mid zero_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xmzero_inv_p zero_gate zero_gate_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmzero_inv_n zero_gate zero_gate_bar vss vss sg13_lv_nmos w=0.15u l=0.13u

* Gate the compare switch
xmcompare_nor_pa compare_nor_mid autozero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmcompare_nor_pb compare_gate zero_late compare_nor_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xmcompare_nor_na compare_gate autozero vss vss sg13_lv_nmos w=0.15u l=0.13u
xmcompare_nor_nb compare_gate zero_late vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends tunecomparator
