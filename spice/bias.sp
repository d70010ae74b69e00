* Bias distribution

.subckt bias ibias nbias vcm mode modeb itune vdd vss

* Join pin and diode
* Tie the pin to the diode through 1 kohm of rppd, because two ports can't share one net.
* The gate line carries no DC current, so the 10 mV drop stays in the reference branch.
xrjoin ibias nbias vss rppd w=1u l=3.62u

* Sink the 10 uA reference
* Build it from two modebias mirror cells, 5 uA each, so every output half copies one cell.
xdiodea nbias nbias vss vss sg13_lv_nmos w=4u l=8u
xdiodeb nbias nbias vss vss sg13_lv_nmos w=4u l=8u

* Divide the supply for vcm
* Eight 60 kohm units (4 a leg) draw 2.5 uA at tt and at most 3.1 uA at ff and 1.32 V.
xrtop1 vdd top1 vss rppd w=1u l=233.3u
xrtop2 top1 top2 vss rppd w=1u l=233.3u
xrtop3 top2 top3 vss rppd w=1u l=233.3u
xrtop4 top3 vcm vss rppd w=1u l=233.3u
xrbottom1 vcm bottom1 vss rppd w=1u l=233.3u
xrbottom2 bottom1 bottom2 vss rppd w=1u l=233.3u
xrbottom3 bottom2 bottom3 vss rppd w=1u l=233.3u
xrbottom4 bottom3 vss vss rppd w=1u l=233.3u

* Filter vcm
* Split 4 pF between the rails (2 pF each, 36.4 um squares, bottom plates on the rails),
* so vcm stays at vdd/2 for supply steps too. The 120 kohm source gives a 330 kHz corner.
xcvcmtop vcm vdd cap_cmim w=36.4u l=36.4u
xcvcmbottom vcm vss cap_cmim w=36.4u l=36.4u

* Sink the tuning loop's reference
* A 0.8u/8u copy of the 8u/8u diode pair sinks 1 uA from itune. The tuning
* loop supplies it and switches it off, so it never draws from the filter.
xmtune itune nbias vss vss sg13_lv_nmos w=0.8u l=8u

* Invert the mode pin
xinvn modeb mode vss vss sg13_lv_nmos w=1u l=0.13u
xinvp modeb mode vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends bias
