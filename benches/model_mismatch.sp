licpoly model mismatch units

.include bench_header.spice
.include bench_cells.spice
.include bench_setup.spice

* Supplies, reference and pins
* Every unit below is a separate instance, so each takes its own mismatch draw.
* The OTA copies are section 2's OTA in section 2's load, biased from the real
* mirror chains, one chain for every six copies.
vsupply vdd 0 {vdd}
btemperature temperature 0 v=temper
vhalf half 0 {vdd/2}
vlow low_level 0 0
vhigh high_level 0 {vdd}
rmode_1m low_level mode_1m 1k
rmode_2m high_level mode_2m 1k
vtrim0 trim0_level 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_level trim0 1k
vtrim1 trim1_level 0 {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_level trim1 1k
vtrim2 trim2_level 0 {vdd*floor(code/4)}
rtrim2 trim2_level trim2 1k

* Section 2 integrator load
.subckt load2 outp outn modeb trim0 trim1 trim2 half
xbank_p vgn outp modeb trim0 trim1 trim2 0 capbank cbase=4.82p cstep=0.372p rlead=2.2k
xbank_n vgp outn modeb trim0 trim1 trim2 0 capbank cbase=4.82p cstep=0.372p rlead=2.2k
xrladder1_p vgp half 0 rppd w=1u l=384u
xrladder2_p vgp half 0 rppd w=1u l=384u
xrcross_p vgp half 0 rppd w=1u l=95.9u
cwire_p vgp 0 20f
xrladder1_n vgn half 0 rppd w=1u l=384u
xrladder2_n vgn half 0 rppd w=1u l=384u
xrcross_n vgn half 0 rppd w=1u l=95.9u
cwire_n vgn 0 20f
xrnext1_p outp half 0 rppd w=1u l=384u
xrnext2_p outp half 0 rppd w=1u l=384u
xrcrossout_p outp half 0 rppd w=1u l=95.9u
coutwire_p outp 0 40f
xrnext1_n outn half 0 rppd w=1u l=384u
xrnext2_n outn half 0 rppd w=1u l=384u
xrcrossout_n outn half 0 rppd w=1u l=95.9u
coutwire_n outn 0 40f
.ends load2

* Section 2 OTA in its load
* Each copy runs as an inverting stage of gain -1 through 1 Mohm, which holds its
* operating point against its offset, and the gain is read at its own pins.
.subckt opencopy drive_p drive_n inp inn outp outn ibias vcm mode modeb trim0 trim1 trim2 vdd half
xota inp inn outp outn cm1 cm1 cm2 cm2 ibias vcm mode modeb vdd 0 ota shunt_side=14u null_leg=18u sense_side=10u miller_side=15u
xload outp outn modeb trim0 trim1 trim2 half load2
rfeed_p outp inn 1meg
rfeed_n outn inp 1meg
rdrive_p drive_p inp 1meg
rdrive_n drive_n inn 1meg
.ends opencopy

* Bank alone, driven at its virtual-ground side
.subckt bankalone modeb trim0 trim1 trim2 vg out cbase=2p cstep=0.2p rlead=2k split=0
xbank vg out modeb trim0 trim1 trim2 0 capbank cbase={cbase} cstep={cstep} rlead={rlead} split={split}
.ends bankalone

* Drive every OTA copy differentially
vdrive_p drive_p 0 dc {vdd/2} ac 0.5
vdrive_n drive_n 0 dc {vdd/2} ac 0.5 180

* Place the units
.include bench_units.spice

.control
set num_threads=1

* Take every operating point from a transient
* Plates behind an off switch float at DC, so Newton iteration fails on the banks.
optran 0 0 0 100n 10u 0

* Loosen the step control of the operating point's transient
* Only its end state is used, and trtol=50 leaves it as it was (see sweep.sp).
option trtol=50

* Solve the operating point and read the resistors
echo "model_mismatch: operating point"
op
let temperature_now = v(temperature)
let supply_now = v(vdd)
echo "bench_temp = $&temperature_now"
echo "bench_vdd = $&supply_now"
write mismatch_op.raw

* Sweep the banks and the OTA copies
echo "model_mismatch: sweep"
ac dec 20 1e3 1e9
write mismatch_ac.raw
.endc
.end
