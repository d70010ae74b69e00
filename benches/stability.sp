OTA stability bench

* supplies, static levels and AC ground
vsupply vdd 0 {vdd}
vmode_low low 0 0
vmode_high high 0 {vdd}
vhalf half 0 {vdd/2}

* injection sources
vinject_p inject_p 0 dc 0 ac 0.5
vinject_n inject_n 0 dc 0 ac 0.5 180
vinject_c inject_c 0 dc 0 ac 1

* section 1 integrator replica
* 2.4 pF with 2.8k lead, 12.5k, 50k and 100k at the virtual ground, own 100k
* termination, 100k and 50k output loads.
.subckt section1 ota_inp ota_inn vgp vgn cmo1 cmg1 cmo2 cmg2 ibias mode modeb vdd half cap_w=40u cap_l=40u
xota ota_inp ota_inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd 0 ota
rvcm half vcm 100k
xrlead_p outp lead_p 0 rppd w=1u l=10.5u
xcint_p vgn lead_p cap_cmim w={cap_w} l={cap_l}
xrlead_n outn lead_n 0 rppd w=1u l=10.5u
xcint_n vgp lead_n cap_cmim w={cap_w} l={cap_l}
xrin_p vgp half 0 rppd w=1u l=47.8u
xrcross_p vgp half 0 rppd w=1u l=192u
xrladder_p vgp half 0 rppd w=1u l=384u
xrterm_p outn vgp 0 rppd w=1u l=384u
cwire_p vgp 0 0.1p
xrin_n vgn half 0 rppd w=1u l=47.8u
xrcross_n vgn half 0 rppd w=1u l=192u
xrladder_n vgn half 0 rppd w=1u l=384u
xrterm_n outp vgn 0 rppd w=1u l=384u
cwire_n vgn 0 0.1p
xrnext_p outp half 0 rppd w=1u l=384u
xrcrossout_p outp half 0 rppd w=1u l=192u
xrnext_n outn half 0 rppd w=1u l=384u
xrcrossout_n outn half 0 rppd w=1u l=192u
.ends section1

* section 2 integrator replica
* 6.0 pF with 1.1k lead, 100k, 100k and 25k at the virtual ground and at the
* output, no termination.
.subckt section2 ota_inp ota_inn vgp vgn cmo1 cmg1 cmo2 cmg2 ibias mode modeb vdd half cap_w=63.25u cap_l=63.25u
xota ota_inp ota_inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd 0 ota
rvcm half vcm 100k
xrlead_p outp lead_p 0 rppd w=1u l=3.96u
xcint_p vgn lead_p cap_cmim w={cap_w} l={cap_l}
xrlead_n outn lead_n 0 rppd w=1u l=3.96u
xcint_n vgp lead_n cap_cmim w={cap_w} l={cap_l}
xrladder1_p vgp half 0 rppd w=1u l=384u
xrladder2_p vgp half 0 rppd w=1u l=384u
xrcross_p vgp half 0 rppd w=1u l=95.9u
cwire_p vgp 0 0.1p
xrladder1_n vgn half 0 rppd w=1u l=384u
xrladder2_n vgn half 0 rppd w=1u l=384u
xrcross_n vgn half 0 rppd w=1u l=95.9u
cwire_n vgn 0 0.1p
xrnext1_p outp half 0 rppd w=1u l=384u
xrnext2_p outp half 0 rppd w=1u l=384u
xrcrossout_p outp half 0 rppd w=1u l=95.9u
xrnext1_n outn half 0 rppd w=1u l=384u
xrnext2_n outn half 0 rppd w=1u l=384u
xrcrossout_n outn half 0 rppd w=1u l=95.9u
.ends section2

* section 3 integrator replica
* 2.9 pF with 2.3k lead, 100k and 50k at the virtual ground, own 100k
* termination, 100k and 50k output loads, 1k isolation into 2 pF and 50 fF.
.subckt section3 ota_inp ota_inn vgp vgn cmo1 cmg1 cmo2 cmg2 ibias mode modeb vdd half cap_w=44u cap_l=44u
xota ota_inp ota_inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd 0 ota
rvcm half vcm 100k
xrlead_p outp lead_p 0 rppd w=1u l=8.58u
xcint_p vgn lead_p cap_cmim w={cap_w} l={cap_l}
xrlead_n outn lead_n 0 rppd w=1u l=8.58u
xcint_n vgp lead_n cap_cmim w={cap_w} l={cap_l}
xrladder_p vgp half 0 rppd w=1u l=384u
xrcross_p vgp half 0 rppd w=1u l=192u
xrterm_p outn vgp 0 rppd w=1u l=384u
cwire_p vgp 0 0.1p
xrladder_n vgn half 0 rppd w=1u l=384u
xrcross_n vgn half 0 rppd w=1u l=192u
xrterm_n outp vgn 0 rppd w=1u l=384u
cwire_n vgn 0 0.1p
xrnext_p outp half 0 rppd w=1u l=384u
xrcrossout_p outp half 0 rppd w=1u l=192u
xriso_p outp iso_p 0 rppd w=1u l=3.58u
xcsample_p iso_p 0 cap_cmim w=36.5u l=36.5u
csamplewire_p iso_p 0 50f
xrnext_n outn half 0 rppd w=1u l=384u
xrcrossout_n outn half 0 rppd w=1u l=192u
xriso_n outn iso_n 0 rppd w=1u l=3.58u
xcsample_n iso_n 0 cap_cmim w=36.5u l=36.5u
csamplewire_n iso_n 0 50f
.ends section3

* section 1, 1 MHz mode
ibias_dif_s1_1m ib_dif_s1_1m 0 5u
xdif_s1_1m inj_p_dif_s1_1m inj_n_dif_s1_1m ret_p_dif_s1_1m ret_n_dif_s1_1m c1_dif_s1_1m c1_dif_s1_1m c2_dif_s1_1m c2_dif_s1_1m ib_dif_s1_1m low high vdd half section1 cap_w=40u cap_l=40u
lbreak_p_dif_s1_1m ret_p_dif_s1_1m inj_p_dif_s1_1m 1e9
lbreak_n_dif_s1_1m ret_n_dif_s1_1m inj_n_dif_s1_1m 1e9
cinject_p_dif_s1_1m inject_p inj_p_dif_s1_1m 1
cinject_n_dif_s1_1m inject_n inj_n_dif_s1_1m 1
ibias_cm1_s1_1m ib_cm1_s1_1m 0 5u
xcm1_s1_1m in_p_cm1_s1_1m in_n_cm1_s1_1m in_p_cm1_s1_1m in_n_cm1_s1_1m ret_cm1_s1_1m inj_cm1_s1_1m c2_cm1_s1_1m c2_cm1_s1_1m ib_cm1_s1_1m low high vdd half section1 cap_w=40u cap_l=40u
lbreak_cm1_s1_1m ret_cm1_s1_1m inj_cm1_s1_1m 1e9
cinject_cm1_s1_1m inject_c inj_cm1_s1_1m 1
ibias_cm2_s1_1m ib_cm2_s1_1m 0 5u
xcm2_s1_1m in_p_cm2_s1_1m in_n_cm2_s1_1m in_p_cm2_s1_1m in_n_cm2_s1_1m c1_cm2_s1_1m c1_cm2_s1_1m ret_cm2_s1_1m inj_cm2_s1_1m ib_cm2_s1_1m low high vdd half section1 cap_w=40u cap_l=40u
lbreak_cm2_s1_1m ret_cm2_s1_1m inj_cm2_s1_1m 1e9
cinject_cm2_s1_1m inject_c inj_cm2_s1_1m 1

* section 2, 1 MHz mode
ibias_dif_s2_1m ib_dif_s2_1m 0 5u
xdif_s2_1m inj_p_dif_s2_1m inj_n_dif_s2_1m ret_p_dif_s2_1m ret_n_dif_s2_1m c1_dif_s2_1m c1_dif_s2_1m c2_dif_s2_1m c2_dif_s2_1m ib_dif_s2_1m low high vdd half section2 cap_w=63.25u cap_l=63.25u
lbreak_p_dif_s2_1m ret_p_dif_s2_1m inj_p_dif_s2_1m 1e9
lbreak_n_dif_s2_1m ret_n_dif_s2_1m inj_n_dif_s2_1m 1e9
cinject_p_dif_s2_1m inject_p inj_p_dif_s2_1m 1
cinject_n_dif_s2_1m inject_n inj_n_dif_s2_1m 1
ibias_cm1_s2_1m ib_cm1_s2_1m 0 5u
xcm1_s2_1m in_p_cm1_s2_1m in_n_cm1_s2_1m in_p_cm1_s2_1m in_n_cm1_s2_1m ret_cm1_s2_1m inj_cm1_s2_1m c2_cm1_s2_1m c2_cm1_s2_1m ib_cm1_s2_1m low high vdd half section2 cap_w=63.25u cap_l=63.25u
lbreak_cm1_s2_1m ret_cm1_s2_1m inj_cm1_s2_1m 1e9
cinject_cm1_s2_1m inject_c inj_cm1_s2_1m 1
ibias_cm2_s2_1m ib_cm2_s2_1m 0 5u
xcm2_s2_1m in_p_cm2_s2_1m in_n_cm2_s2_1m in_p_cm2_s2_1m in_n_cm2_s2_1m c1_cm2_s2_1m c1_cm2_s2_1m ret_cm2_s2_1m inj_cm2_s2_1m ib_cm2_s2_1m low high vdd half section2 cap_w=63.25u cap_l=63.25u
lbreak_cm2_s2_1m ret_cm2_s2_1m inj_cm2_s2_1m 1e9
cinject_cm2_s2_1m inject_c inj_cm2_s2_1m 1

* section 3, 1 MHz mode
ibias_dif_s3_1m ib_dif_s3_1m 0 5u
xdif_s3_1m inj_p_dif_s3_1m inj_n_dif_s3_1m ret_p_dif_s3_1m ret_n_dif_s3_1m c1_dif_s3_1m c1_dif_s3_1m c2_dif_s3_1m c2_dif_s3_1m ib_dif_s3_1m low high vdd half section3 cap_w=44u cap_l=44u
lbreak_p_dif_s3_1m ret_p_dif_s3_1m inj_p_dif_s3_1m 1e9
lbreak_n_dif_s3_1m ret_n_dif_s3_1m inj_n_dif_s3_1m 1e9
cinject_p_dif_s3_1m inject_p inj_p_dif_s3_1m 1
cinject_n_dif_s3_1m inject_n inj_n_dif_s3_1m 1
ibias_cm1_s3_1m ib_cm1_s3_1m 0 5u
xcm1_s3_1m in_p_cm1_s3_1m in_n_cm1_s3_1m in_p_cm1_s3_1m in_n_cm1_s3_1m ret_cm1_s3_1m inj_cm1_s3_1m c2_cm1_s3_1m c2_cm1_s3_1m ib_cm1_s3_1m low high vdd half section3 cap_w=44u cap_l=44u
lbreak_cm1_s3_1m ret_cm1_s3_1m inj_cm1_s3_1m 1e9
cinject_cm1_s3_1m inject_c inj_cm1_s3_1m 1
ibias_cm2_s3_1m ib_cm2_s3_1m 0 5u
xcm2_s3_1m in_p_cm2_s3_1m in_n_cm2_s3_1m in_p_cm2_s3_1m in_n_cm2_s3_1m c1_cm2_s3_1m c1_cm2_s3_1m ret_cm2_s3_1m inj_cm2_s3_1m ib_cm2_s3_1m low high vdd half section3 cap_w=44u cap_l=44u
lbreak_cm2_s3_1m ret_cm2_s3_1m inj_cm2_s3_1m 1e9
cinject_cm2_s3_1m inject_c inj_cm2_s3_1m 1

* section 1, 2 MHz mode, capacitance halved
ibias_dif_s1_2m ib_dif_s1_2m 0 10u
xdif_s1_2m inj_p_dif_s1_2m inj_n_dif_s1_2m ret_p_dif_s1_2m ret_n_dif_s1_2m c1_dif_s1_2m c1_dif_s1_2m c2_dif_s1_2m c2_dif_s1_2m ib_dif_s1_2m high low vdd half section1 cap_w=40u cap_l=20u
lbreak_p_dif_s1_2m ret_p_dif_s1_2m inj_p_dif_s1_2m 1e9
lbreak_n_dif_s1_2m ret_n_dif_s1_2m inj_n_dif_s1_2m 1e9
cinject_p_dif_s1_2m inject_p inj_p_dif_s1_2m 1
cinject_n_dif_s1_2m inject_n inj_n_dif_s1_2m 1
ibias_cm1_s1_2m ib_cm1_s1_2m 0 10u
xcm1_s1_2m in_p_cm1_s1_2m in_n_cm1_s1_2m in_p_cm1_s1_2m in_n_cm1_s1_2m ret_cm1_s1_2m inj_cm1_s1_2m c2_cm1_s1_2m c2_cm1_s1_2m ib_cm1_s1_2m high low vdd half section1 cap_w=40u cap_l=20u
lbreak_cm1_s1_2m ret_cm1_s1_2m inj_cm1_s1_2m 1e9
cinject_cm1_s1_2m inject_c inj_cm1_s1_2m 1
ibias_cm2_s1_2m ib_cm2_s1_2m 0 10u
xcm2_s1_2m in_p_cm2_s1_2m in_n_cm2_s1_2m in_p_cm2_s1_2m in_n_cm2_s1_2m c1_cm2_s1_2m c1_cm2_s1_2m ret_cm2_s1_2m inj_cm2_s1_2m ib_cm2_s1_2m high low vdd half section1 cap_w=40u cap_l=20u
lbreak_cm2_s1_2m ret_cm2_s1_2m inj_cm2_s1_2m 1e9
cinject_cm2_s1_2m inject_c inj_cm2_s1_2m 1

* section 2, 2 MHz mode, capacitance halved
ibias_dif_s2_2m ib_dif_s2_2m 0 10u
xdif_s2_2m inj_p_dif_s2_2m inj_n_dif_s2_2m ret_p_dif_s2_2m ret_n_dif_s2_2m c1_dif_s2_2m c1_dif_s2_2m c2_dif_s2_2m c2_dif_s2_2m ib_dif_s2_2m high low vdd half section2 cap_w=63.25u cap_l=31.6u
lbreak_p_dif_s2_2m ret_p_dif_s2_2m inj_p_dif_s2_2m 1e9
lbreak_n_dif_s2_2m ret_n_dif_s2_2m inj_n_dif_s2_2m 1e9
cinject_p_dif_s2_2m inject_p inj_p_dif_s2_2m 1
cinject_n_dif_s2_2m inject_n inj_n_dif_s2_2m 1
ibias_cm1_s2_2m ib_cm1_s2_2m 0 10u
xcm1_s2_2m in_p_cm1_s2_2m in_n_cm1_s2_2m in_p_cm1_s2_2m in_n_cm1_s2_2m ret_cm1_s2_2m inj_cm1_s2_2m c2_cm1_s2_2m c2_cm1_s2_2m ib_cm1_s2_2m high low vdd half section2 cap_w=63.25u cap_l=31.6u
lbreak_cm1_s2_2m ret_cm1_s2_2m inj_cm1_s2_2m 1e9
cinject_cm1_s2_2m inject_c inj_cm1_s2_2m 1
ibias_cm2_s2_2m ib_cm2_s2_2m 0 10u
xcm2_s2_2m in_p_cm2_s2_2m in_n_cm2_s2_2m in_p_cm2_s2_2m in_n_cm2_s2_2m c1_cm2_s2_2m c1_cm2_s2_2m ret_cm2_s2_2m inj_cm2_s2_2m ib_cm2_s2_2m high low vdd half section2 cap_w=63.25u cap_l=31.6u
lbreak_cm2_s2_2m ret_cm2_s2_2m inj_cm2_s2_2m 1e9
cinject_cm2_s2_2m inject_c inj_cm2_s2_2m 1

* section 3, 2 MHz mode, capacitance halved
ibias_dif_s3_2m ib_dif_s3_2m 0 10u
xdif_s3_2m inj_p_dif_s3_2m inj_n_dif_s3_2m ret_p_dif_s3_2m ret_n_dif_s3_2m c1_dif_s3_2m c1_dif_s3_2m c2_dif_s3_2m c2_dif_s3_2m ib_dif_s3_2m high low vdd half section3 cap_w=44u cap_l=22u
lbreak_p_dif_s3_2m ret_p_dif_s3_2m inj_p_dif_s3_2m 1e9
lbreak_n_dif_s3_2m ret_n_dif_s3_2m inj_n_dif_s3_2m 1e9
cinject_p_dif_s3_2m inject_p inj_p_dif_s3_2m 1
cinject_n_dif_s3_2m inject_n inj_n_dif_s3_2m 1
ibias_cm1_s3_2m ib_cm1_s3_2m 0 10u
xcm1_s3_2m in_p_cm1_s3_2m in_n_cm1_s3_2m in_p_cm1_s3_2m in_n_cm1_s3_2m ret_cm1_s3_2m inj_cm1_s3_2m c2_cm1_s3_2m c2_cm1_s3_2m ib_cm1_s3_2m high low vdd half section3 cap_w=44u cap_l=22u
lbreak_cm1_s3_2m ret_cm1_s3_2m inj_cm1_s3_2m 1e9
cinject_cm1_s3_2m inject_c inj_cm1_s3_2m 1
ibias_cm2_s3_2m ib_cm2_s3_2m 0 10u
xcm2_s3_2m in_p_cm2_s3_2m in_n_cm2_s3_2m in_p_cm2_s3_2m in_n_cm2_s3_2m c1_cm2_s3_2m c1_cm2_s3_2m ret_cm2_s3_2m inj_cm2_s3_2m ib_cm2_s3_2m high low vdd half section3 cap_w=44u cap_l=22u
lbreak_cm2_s3_2m ret_cm2_s3_2m inj_cm2_s3_2m 1e9
cinject_cm2_s3_2m inject_c inj_cm2_s3_2m 1

.control
set num_threads=1

* sweep all eighteen loops at once
* The circuits share only ideal sources, so each loop sees its own injection.
echo "stability: ac sweep of 18 loops"
ac dec 40 100 2e9

* preset the worst margins
let pm_diff_1m_deg = 999
let pm_diff_2m_deg = 999
let pm_cm_1m_deg = 999
let pm_cm_2m_deg = 999

* find crossover and margin of each loop
* Each result is preset to a failing value, so a loop without a crossover
* gives -999 rather than a stale figure.
echo "stability: differential loops"
foreach loop dif_s1_1m dif_s2_1m dif_s3_1m
  let loopgain = -v(ret_p_$loop,ret_n_$loop)/v(inj_p_$loop,inj_n_$loop)
  let loopmag = mag(loopgain)
  let loopphase = 180/pi*cph(loopgain)
  let crossing = 0
  let phase_at = -1179
  meas ac crossing when loopmag=1 fall=1
  meas ac phase_at find loopphase at=$&crossing
  let margin = 180 + phase_at
  let crossing_mhz = crossing/1e6
  echo "ugf_mhz_$loop = $&crossing_mhz"
  echo "margin_deg_$loop = $&margin"
  if margin lt pm_diff_1m_deg
    let pm_diff_1m_deg = margin
  end
end
foreach loop dif_s1_2m dif_s2_2m dif_s3_2m
  let loopgain = -v(ret_p_$loop,ret_n_$loop)/v(inj_p_$loop,inj_n_$loop)
  let loopmag = mag(loopgain)
  let loopphase = 180/pi*cph(loopgain)
  let crossing = 0
  let phase_at = -1179
  meas ac crossing when loopmag=1 fall=1
  meas ac phase_at find loopphase at=$&crossing
  let margin = 180 + phase_at
  let crossing_mhz = crossing/1e6
  echo "ugf_mhz_$loop = $&crossing_mhz"
  echo "margin_deg_$loop = $&margin"
  if margin lt pm_diff_2m_deg
    let pm_diff_2m_deg = margin
  end
end
echo "stability: common-mode loops"
foreach loop cm1_s1_1m cm1_s2_1m cm1_s3_1m cm2_s1_1m cm2_s2_1m cm2_s3_1m
  let loopgain = -v(ret_$loop)/v(inj_$loop)
  let loopmag = mag(loopgain)
  let loopphase = 180/pi*cph(loopgain)
  let crossing = 0
  let phase_at = -1179
  meas ac crossing when loopmag=1 fall=1
  meas ac phase_at find loopphase at=$&crossing
  let margin = 180 + phase_at
  let crossing_mhz = crossing/1e6
  echo "ugf_mhz_$loop = $&crossing_mhz"
  echo "margin_deg_$loop = $&margin"
  if margin lt pm_cm_1m_deg
    let pm_cm_1m_deg = margin
  end
end
foreach loop cm1_s1_2m cm1_s2_2m cm1_s3_2m cm2_s1_2m cm2_s2_2m cm2_s3_2m
  let loopgain = -v(ret_$loop)/v(inj_$loop)
  let loopmag = mag(loopgain)
  let loopphase = 180/pi*cph(loopgain)
  let crossing = 0
  let phase_at = -1179
  meas ac crossing when loopmag=1 fall=1
  meas ac phase_at find loopphase at=$&crossing
  let margin = 180 + phase_at
  let crossing_mhz = crossing/1e6
  echo "ugf_mhz_$loop = $&crossing_mhz"
  echo "margin_deg_$loop = $&margin"
  if margin lt pm_cm_2m_deg
    let pm_cm_2m_deg = margin
  end
end

* report the worst margins
echo "pm_diff_1m_deg = $&pm_diff_1m_deg"
echo "pm_diff_2m_deg = $&pm_diff_2m_deg"
echo "pm_cm_1m_deg = $&pm_cm_1m_deg"
echo "pm_cm_2m_deg = $&pm_cm_2m_deg"
.endc
.end
