* Auto-zeroed tuning comparator
.subckt tunecomparator inp inn autozero strobe decision pbias vdd vss

* Three resistor-loaded PMOS stages, each with its offset stored on the
* capacitors at its output, feed a flipped StrongARM latch and a NOR latch. During
* auto-zero the replica bank holds inp at 0 V, so the first stage's inn gate is
* tied to inp rather than inp's gate to inn: inp then carries no switch and takes
* no charge when the integration starts. The floating storage nodes are clamped
* to inn, which sits at the later stages' and the latch's input level and costs
* no reference current.

* bias tails from the top's diode
xmtail_first first_tail pbias vdd vdd sg13_lv_pmos w=4u l=4u $ 2 uA, twice the w=2u l=4u diode
xmtail_second second_tail pbias vdd vdd sg13_lv_pmos w=4u l=4u $ 2 uA, matched to the first tail
xmtail_third third_tail pbias vdd vdd sg13_lv_pmos w=4u l=4u $ 2 uA, matched to the first tail

* decouple inn
xcinn vdd inn vdd vdd sg13_lv_pmos w=6u l=6u $ about 0.5 pF, inverted at 0.3 V, settles 100 kohm in 50 ns

* switch the first stage's inn gate
xsgate_zero gate_inn zero_gate inp vss sg13_lv_nmos w=0.15u l=0.13u $ ties the gate to inp at 0 V during auto-zero
xsgate_compare gate_inn compare_gate inn vss sg13_lv_nmos w=0.3u l=0.13u $ gate to inn outside auto-zero

* first stage
* The bodies sit on the tail, so the source rides the inputs without body effect
* and the tail keeps its margin at ss_cold.
xmfirst_inp first_minus inp first_tail first_tail sg13_lv_pmos w=4u l=0.5u $ 2 um2 on the bank, under 1% of Crep
xmfirst_inn first_plus gate_inn first_tail first_tail sg13_lv_pmos w=4u l=0.5u $ matched to xmfirst_inp
xrfirst_minus first_minus vss vss rhigh w=0.5u l=50u $ about 150 kohm, 0.15 V drop and a gain near 3.5
xrfirst_plus first_plus vss vss rhigh w=0.5u l=50u $ matched to xrfirst_minus

* store the first stage's offset
* The top plate faces the floating gate and the bottom plate the driven output.
xcfirst_plus second_gate_plus first_plus cap_cmim w=10u l=10u $ 150 fF against the second stage's Miller load
xcfirst_minus second_gate_minus first_minus cap_cmim w=10u l=10u $ matched to xcfirst_plus
xsclamp_second_plus second_gate_plus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ smallest switch for the least injected charge
xsclamp_second_minus second_gate_minus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus

* second stage
xmsecond_minus second_plus second_gate_minus second_tail second_tail sg13_lv_pmos w=2u l=0.25u $ weak inversion, its offset is stored
xmsecond_plus second_minus second_gate_plus second_tail second_tail sg13_lv_pmos w=2u l=0.25u $ matched to xmsecond_minus
xrsecond_plus second_plus vss vss rhigh w=0.5u l=68u $ about 200 kohm, 0.2 V drop and a gain near 5
xrsecond_minus second_minus vss vss rhigh w=0.5u l=68u $ matched to xrsecond_plus

* store the second stage's offset
xcsecond_plus third_gate_plus second_plus cap_cmim w=10u l=10u $ matched to xcfirst_plus
xcsecond_minus third_gate_minus second_minus cap_cmim w=10u l=10u $ matched to xcfirst_plus
xsclamp_third_plus third_gate_plus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus
xsclamp_third_minus third_gate_minus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus

* third stage
xmthird_minus third_plus third_gate_minus third_tail third_tail sg13_lv_pmos w=2u l=0.25u $ matched to xmsecond_minus
xmthird_plus third_minus third_gate_plus third_tail third_tail sg13_lv_pmos w=2u l=0.25u $ matched to xmsecond_minus
xrthird_plus third_plus vss vss rhigh w=0.5u l=68u $ matched to xrsecond_plus
xrthird_minus third_minus vss vss rhigh w=0.5u l=68u $ matched to xrsecond_plus

* store the third stage's offset
xcthird_plus latch_gate_plus third_plus cap_cmim w=10u l=10u $ 150 fF against the latch's gates
xcthird_minus latch_gate_minus third_minus cap_cmim w=10u l=10u $ matched to xcthird_plus
xsclamp_latch_plus latch_gate_plus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus
xsclamp_latch_minus latch_gate_minus autozero inn vss sg13_lv_nmos w=0.15u l=0.13u $ matched to xsclamp_second_plus

* flipped StrongARM latch
* The PMOS inputs take the low input level. The outputs rest at vss and the side
* whose gate is lower rises, so the minus gate drives the set side.
xmlatch_tail latch_tail strobe_bar vdd vdd sg13_lv_pmos w=2u l=0.13u $ clocked tail
xmlatch_minus latch_drain_set latch_gate_minus latch_tail vdd sg13_lv_pmos w=2u l=0.25u $ 1 um2 input pair
xmlatch_plus latch_drain_reset latch_gate_plus latch_tail vdd sg13_lv_pmos w=2u l=0.25u $ matched to xmlatch_minus
xmcross_set_p latch_set latch_reset latch_drain_set vdd sg13_lv_pmos w=4u l=1u $ cross-coupled pair
xmcross_reset_p latch_reset latch_set latch_drain_reset vdd sg13_lv_pmos w=4u l=1u $ matched to xmcross_set_p
xmcross_set_n latch_set latch_reset vss vss sg13_lv_nmos w=2u l=1u $ cross-coupled pair
xmcross_reset_n latch_reset latch_set vss vss sg13_lv_nmos w=2u l=1u $ matched to xmcross_set_n
xsclear_set latch_set strobe_bar vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears while strobe is low
xsclear_reset latch_reset strobe_bar vss vss sg13_lv_nmos w=0.3u l=0.13u $ matched to xsclear_set
xsclear_drain_set latch_drain_set strobe_bar vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the inner node
xsclear_drain_reset latch_drain_reset strobe_bar vss vss sg13_lv_nmos w=0.3u l=0.13u $ matched to xsclear_drain_set

* hold the decision in a NOR latch
xmnor_set_pa nor_set_mid latch_set vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnor_set_pb decision_bar held nor_set_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xmnor_set_na decision_bar latch_set vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnor_set_nb decision_bar held vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnor_reset_pa nor_reset_mid latch_reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnor_reset_pb held decision_bar nor_reset_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xmnor_reset_na held latch_reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnor_reset_nb held decision_bar vss vss sg13_lv_nmos w=0.3u l=0.13u

* drive the decision
xmout_p decision decision_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
xmout_n decision decision_bar vss vss sg13_lv_nmos w=0.5u l=0.13u

* invert the strobe
xmstrobe_p strobe_bar strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xmstrobe_n strobe_bar strobe vss vss sg13_lv_nmos w=0.5u l=0.13u

* delay auto-zero
* Two long inverters give the input switches about a nanosecond of
* non-overlap, so inn never shorts to the bank as the integration starts.
xmdelay_first_p zero_late_bar autozero vdd vdd sg13_lv_pmos w=0.3u l=1u
xmdelay_first_n zero_late_bar autozero vss vss sg13_lv_nmos w=0.15u l=1u
xmdelay_second_p zero_late zero_late_bar vdd vdd sg13_lv_pmos w=0.3u l=1u
xmdelay_second_n zero_late zero_late_bar vss vss sg13_lv_nmos w=0.15u l=1u

* gate the zero switch
* It closes late and opens early, after the clamps have opened.
xmzero_nand_pa zero_gate_bar autozero vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmzero_nand_pb zero_gate_bar zero_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmzero_nand_na zero_gate_bar autozero zero_nand_mid vss sg13_lv_nmos w=0.3u l=0.13u
xmzero_nand_nb zero_nand_mid zero_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xmzero_inv_p zero_gate zero_gate_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmzero_inv_n zero_gate zero_gate_bar vss vss sg13_lv_nmos w=0.15u l=0.13u

* gate the compare switch
xmcompare_nor_pa compare_nor_mid autozero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmcompare_nor_pb compare_gate zero_late compare_nor_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xmcompare_nor_na compare_gate autozero vss vss sg13_lv_nmos w=0.15u l=0.13u
xmcompare_nor_nb compare_gate zero_late vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends tunecomparator
