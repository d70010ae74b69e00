licpoly model block figures

.include bench_header.spice
.include bench_cells.spice
.include bench_drawn.spice
.include bench_setup.spice

* Supplies, reference and pins
* Both modes run side by side, each with its own bias chain and 10 uA reference,
* and every bank takes the trim code that the search chose.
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

* Bias the OTAs from the real chain
* The Q outputs of each mirror block sink into vdd.
ireference_1m vdd ibias_1m 10u
xbias_1m ibias_1m nbias_1m vcm_1m mode_1m modeb_1m itune_1m vdd 0 bias
xmirror_1m nbias_1m mode_1m b1_1m spare1q_1m b2_1m spare2q_1m b3_1m spare3q_1m 0 modebias
ireference_2m vdd ibias_2m 10u
xbias_2m ibias_2m nbias_2m vcm_2m mode_2m modeb_2m itune_2m vdd 0 bias
xmirror_2m nbias_2m mode_2m b1_2m spare1q_2m b2_2m spare2q_2m b3_2m spare3q_2m 0 modebias
vspare1q_1m spare1q_1m vdd 0
vspare2q_1m spare2q_1m vdd 0
vspare3q_1m spare3q_1m vdd 0
vspare1q_2m spare1q_2m vdd 0
vspare2q_2m spare2q_2m vdd 0
vspare3q_2m spare3q_2m vdd 0
vtune_1m itune_1m vdd 0
vtune_2m itune_2m vdd 0

* Section 1 integrator load
* The banks of section 1 into its virtual-ground network (12.5k, 50k and 100k, the
* 100k termination from the other output), 100k and 50k loads at each output, and
* the wiring, which the bench reads from the extracted pole1 and adds to the
* estimate between the sections in spice/licpoly.sp. Sections 2 and 3 take theirs
* the same way.
.subckt load1 outp outn modeb trim0 trim1 trim2 half
xbank_p vgn outp modeb trim0 trim1 trim2 0 capbank cbase=2.143p cstep=0.165p rlead=2.8k split=0.07
xbank_n vgp outn modeb trim0 trim1 trim2 0 capbank cbase=2.143p cstep=0.165p rlead=2.8k split=0.07
xrin_p vgp half 0 rppd w=1u l=47.8u
xrcross_p vgp half 0 rppd w=1u l=192u
xrladder_p vgp half 0 rppd w=1u l=384u
xrterm_p outn vgp 0 rppd w=1u l=384u
cwire_p vgp 0 {wire_vg1}
xrin_n vgn half 0 rppd w=1u l=47.8u
xrcross_n vgn half 0 rppd w=1u l=192u
xrladder_n vgn half 0 rppd w=1u l=384u
xrterm_n outp vgn 0 rppd w=1u l=384u
cwire_n vgn 0 {wire_vg1}
xrnext_p outp half 0 rppd w=1u l=384u
xrcrossout_p outp half 0 rppd w=1u l=192u
coutwire_p outp 0 {wire_out1}
xrnext_n outn half 0 rppd w=1u l=384u
xrcrossout_n outn half 0 rppd w=1u l=192u
coutwire_n outn 0 {wire_out1}
.ends load1

* Section 2 integrator load
.subckt load2 outp outn modeb trim0 trim1 trim2 half
xbank_p vgn outp modeb trim0 trim1 trim2 0 capbank cbase=4.82p cstep=0.372p rlead=2.2k
xbank_n vgp outn modeb trim0 trim1 trim2 0 capbank cbase=4.82p cstep=0.372p rlead=2.2k
xrladder1_p vgp half 0 rppd w=1u l=384u
xrladder2_p vgp half 0 rppd w=1u l=384u
xrcross_p vgp half 0 rppd w=1u l=95.9u
cwire_p vgp 0 {wire_vg2}
xrladder1_n vgn half 0 rppd w=1u l=384u
xrladder2_n vgn half 0 rppd w=1u l=384u
xrcross_n vgn half 0 rppd w=1u l=95.9u
cwire_n vgn 0 {wire_vg2}
xrnext1_p outp half 0 rppd w=1u l=384u
xrnext2_p outp half 0 rppd w=1u l=384u
xrcrossout_p outp half 0 rppd w=1u l=95.9u
coutwire_p outp 0 {wire_out2}
xrnext1_n outn half 0 rppd w=1u l=384u
xrnext2_n outn half 0 rppd w=1u l=384u
xrcrossout_n outn half 0 rppd w=1u l=95.9u
coutwire_n outn 0 {wire_out2}
.ends load2

* Section 3 integrator load
* The outputs also drive the 1k isolation resistor into the 2 pF sampling capacitor.
.subckt load3 outp outn modeb trim0 trim1 trim2 half
xbank_p vgn outp modeb trim0 trim1 trim2 0 capbank cbase=2.20p cstep=0.181p rlead=4.8k
xbank_n vgp outn modeb trim0 trim1 trim2 0 capbank cbase=2.20p cstep=0.181p rlead=4.8k
xrladder_p vgp half 0 rppd w=1u l=384u
xrcross_p vgp half 0 rppd w=1u l=192u
xrterm_p outn vgp 0 rppd w=1u l=384u
cwire_p vgp 0 {wire_vg3}
xrladder_n vgn half 0 rppd w=1u l=384u
xrcross_n vgn half 0 rppd w=1u l=192u
xrterm_n outp vgn 0 rppd w=1u l=384u
cwire_n vgn 0 {wire_vg3}
xrnext_p outp half 0 rppd w=1u l=384u
xrcrossout_p outp half 0 rppd w=1u l=192u
coutwire_p outp 0 {wire_out3}
xriso_p outp iso_p 0 rppd w=1u l=3.58u
xcsample_p iso_p 0 cap_cmim w=36.5u l=36.5u
csamplewire_p iso_p 0 50f
xrnext_n outn half 0 rppd w=1u l=384u
xrcrossout_n outn half 0 rppd w=1u l=192u
coutwire_n outn 0 {wire_out3}
xriso_n outn iso_n 0 rppd w=1u l=3.58u
xcsample_n iso_n 0 cap_cmim w=36.5u l=36.5u
csamplewire_n iso_n 0 50f
.ends load3

* OTAs in their loads, open loop
* Each OTA's inputs sit at vdd/2 from their own sources, with no feedback at DC.
* The OTAs are symmetric and draw no mismatch here, so their outputs stay balanced
* at the level that the CMFB sets. Each source carries half the differential input.
xota_s1_1m inp_s1_1m inn_s1_1m outp_s1_1m outn_s1_1m c1_s1_1m c1_s1_1m c2_s1_1m c2_s1_1m b1_1m vcm_1m mode_1m modeb_1m vdd 0 ota_drawn1
xload_s1_1m outp_s1_1m outn_s1_1m modeb_1m trim0 trim1 trim2 half load1
vinp_s1_1m inp_s1_1m 0 dc {vdd/2} ac 0.5
vinn_s1_1m inn_s1_1m 0 dc {vdd/2} ac 0.5 180
xota_s2_1m inp_s2_1m inn_s2_1m outp_s2_1m outn_s2_1m c1_s2_1m c1_s2_1m c2_s2_1m c2_s2_1m b2_1m vcm_1m mode_1m modeb_1m vdd 0 ota_drawn2
xload_s2_1m outp_s2_1m outn_s2_1m modeb_1m trim0 trim1 trim2 half load2
vinp_s2_1m inp_s2_1m 0 dc {vdd/2} ac 0.5
vinn_s2_1m inn_s2_1m 0 dc {vdd/2} ac 0.5 180
xota_s3_1m inp_s3_1m inn_s3_1m outp_s3_1m outn_s3_1m c1_s3_1m c1_s3_1m c2_s3_1m c2_s3_1m b3_1m vcm_1m mode_1m modeb_1m vdd 0 ota_drawn3
xload_s3_1m outp_s3_1m outn_s3_1m modeb_1m trim0 trim1 trim2 half load3
vinp_s3_1m inp_s3_1m 0 dc {vdd/2} ac 0.5
vinn_s3_1m inn_s3_1m 0 dc {vdd/2} ac 0.5 180
xota_s1_2m inp_s1_2m inn_s1_2m outp_s1_2m outn_s1_2m c1_s1_2m c1_s1_2m c2_s1_2m c2_s1_2m b1_2m vcm_2m mode_2m modeb_2m vdd 0 ota_drawn1
xload_s1_2m outp_s1_2m outn_s1_2m modeb_2m trim0 trim1 trim2 half load1
vinp_s1_2m inp_s1_2m 0 dc {vdd/2} ac 0.5
vinn_s1_2m inn_s1_2m 0 dc {vdd/2} ac 0.5 180
xota_s2_2m inp_s2_2m inn_s2_2m outp_s2_2m outn_s2_2m c1_s2_2m c1_s2_2m c2_s2_2m c2_s2_2m b2_2m vcm_2m mode_2m modeb_2m vdd 0 ota_drawn2
xload_s2_2m outp_s2_2m outn_s2_2m modeb_2m trim0 trim1 trim2 half load2
vinp_s2_2m inp_s2_2m 0 dc {vdd/2} ac 0.5
vinn_s2_2m inn_s2_2m 0 dc {vdd/2} ac 0.5 180
xota_s3_2m inp_s3_2m inn_s3_2m outp_s3_2m outn_s3_2m c1_s3_2m c1_s3_2m c2_s3_2m c2_s3_2m b3_2m vcm_2m mode_2m modeb_2m vdd 0 ota_drawn3
xload_s3_2m outp_s3_2m outn_s3_2m modeb_2m trim0 trim1 trim2 half load3
vinp_s3_2m inp_s3_2m 0 dc {vdd/2} ac 0.5
vinn_s3_2m inn_s3_2m 0 dc {vdd/2} ac 0.5 180

* Banks alone
* Each bank's virtual-ground side is driven and its output side held at vdd/2,
* so the output source carries the series branch and the rest is the shunt.
.subckt bankalone modeb trim0 trim1 trim2 vg out cbase=2p cstep=0.2p rlead=2k split=0
xbank vg out modeb trim0 trim1 trim2 0 capbank cbase={cbase} cstep={cstep} rlead={rlead} split={split}
.ends bankalone
vbankvg_s1_1m bvg_s1_1m 0 dc {vdd/2} ac 1
vbankout_s1_1m bout_s1_1m 0 dc {vdd/2}
xbank_s1_1m modeb_1m trim0 trim1 trim2 bvg_s1_1m bout_s1_1m bankalone cbase=2.143p cstep=0.165p rlead=2.8k split=0.07
vbankvg_s2_1m bvg_s2_1m 0 dc {vdd/2} ac 1
vbankout_s2_1m bout_s2_1m 0 dc {vdd/2}
xbank_s2_1m modeb_1m trim0 trim1 trim2 bvg_s2_1m bout_s2_1m bankalone cbase=4.82p cstep=0.372p rlead=2.2k
vbankvg_s3_1m bvg_s3_1m 0 dc {vdd/2} ac 1
vbankout_s3_1m bout_s3_1m 0 dc {vdd/2}
xbank_s3_1m modeb_1m trim0 trim1 trim2 bvg_s3_1m bout_s3_1m bankalone cbase=2.20p cstep=0.181p rlead=4.8k
vbankvg_s1_2m bvg_s1_2m 0 dc {vdd/2} ac 1
vbankout_s1_2m bout_s1_2m 0 dc {vdd/2}
xbank_s1_2m modeb_2m trim0 trim1 trim2 bvg_s1_2m bout_s1_2m bankalone cbase=2.143p cstep=0.165p rlead=2.8k split=0.07
vbankvg_s2_2m bvg_s2_2m 0 dc {vdd/2} ac 1
vbankout_s2_2m bout_s2_2m 0 dc {vdd/2}
xbank_s2_2m modeb_2m trim0 trim1 trim2 bvg_s2_2m bout_s2_2m bankalone cbase=4.82p cstep=0.372p rlead=2.2k
vbankvg_s3_2m bvg_s3_2m 0 dc {vdd/2} ac 1
vbankout_s3_2m bout_s3_2m 0 dc {vdd/2}
xbank_s3_2m modeb_2m trim0 trim1 trim2 bvg_s3_2m bout_s3_2m bankalone cbase=2.20p cstep=0.181p rlead=4.8k

* Unit rppd
* A 100 kohm ladder resistor as drawn everywhere in the filter, across 1 V.
vunit unit 0 dc 1
xrunit unit 0 0 rppd w=1e-6 l=388.95e-6

.control
set num_threads=1

* Take every operating point from a transient
* Plates behind an off switch float at DC, so Newton iteration fails on the banks.
optran 0 0 0 100n 10u 0

* Loosen the step control of the operating point's transient
* Only its end state is used, and trtol=50 leaves it as it was (see sweep.sp).
option trtol=50
echo "model_blocks: operating point"
op
let temperature_now = v(temperature)
let supply_now = v(vdd)
echo "bench_temp = $&temperature_now"
echo "bench_vdd = $&supply_now"
let unit_ohms = -1/i(vunit)
echo "rppd_unit_ohms = $&unit_ohms"
write model_op.raw v(vdd) v(outp_s1_1m) v(outn_s1_1m) v(outp_s2_1m) v(outn_s2_1m) v(outp_s3_1m) v(outn_s3_1m) v(outp_s1_2m) v(outn_s1_2m) v(outp_s2_2m) v(outn_s2_2m) v(outp_s3_2m) v(outn_s3_2m)

* Sweep the OTAs and banks
echo "model_blocks: open-loop and bank sweep"
ac dec 20 1e3 1e9
write model_ac.raw v(outp_s1_1m) v(outn_s1_1m) v(inp_s1_1m) v(inn_s1_1m) i(vinp_s1_1m) v(outp_s2_1m) v(outn_s2_1m) v(inp_s2_1m) v(inn_s2_1m) i(vinp_s2_1m) v(outp_s3_1m) v(outn_s3_1m) v(inp_s3_1m) v(inn_s3_1m) i(vinp_s3_1m) v(outp_s1_2m) v(outn_s1_2m) v(inp_s1_2m) v(inn_s1_2m) i(vinp_s1_2m) v(outp_s2_2m) v(outn_s2_2m) v(inp_s2_2m) v(inn_s2_2m) i(vinp_s2_2m) v(outp_s3_2m) v(outn_s3_2m) v(inp_s3_2m) v(inn_s3_2m) i(vinp_s3_2m) i(vbankvg_s1_1m) i(vbankout_s1_1m) i(vbankvg_s2_1m) i(vbankout_s2_1m) i(vbankvg_s3_1m) i(vbankout_s3_1m) i(vbankvg_s1_2m) i(vbankout_s1_2m) i(vbankvg_s2_2m) i(vbankout_s2_2m) i(vbankvg_s3_2m) i(vbankout_s3_2m)

* Take each OTA's input noise in the 1 MHz mode
* A unit on the positive input's source is a unit of differential input, so the
* input-referred spectrum is the OTA's differential input noise.
echo "model_blocks: noise"
noise v(outp_s1_1m,outn_s1_1m) vinp_s1_1m dec 20 1e5 1e7
setplot previous
write model_noise_s1.raw inoise_spectrum
noise v(outp_s2_1m,outn_s2_1m) vinp_s2_1m dec 20 1e5 1e7
setplot previous
write model_noise_s2.raw inoise_spectrum
noise v(outp_s3_1m,outn_s3_1m) vinp_s3_1m dec 20 1e5 1e7
setplot previous
write model_noise_s3.raw inoise_spectrum
.endc
.end
