OTA stability bench

.include bench_header.spice
.include bench_cells.spice
.include bench_drawn.spice
.include bench_setup.spice

* Supplies, reference and pins
* Both modes and the trim codes 0 and 7 are swept with alterparam. Every bank
* pin of a replica is driven from one trim level, so code 0 is all bits low
* and code 7 all bits high.
.param mode=0 code=0
vsupply vdd 0 {vdd}
btemperature temperature 0 v=temper
vhalf half 0 {vdd/2}
vmode mode_level 0 {mode*vdd}
rmode mode_level mode 1k
vtrim trim_level 0 {code*vdd/7}
rtrim trim_level trim 1k

* Bias the replicas from the real chain
* Two bias and mirror blocks, each with its 10 uA reference, feed the nine
* OTAs. The three spare mirror outputs sink into vdd.
ireference_a vdd ibias_a 10u
xbias_a ibias_a nbias_a vcm_a mode modeb_a itune_a vdd 0 bias
xmirror_a nbias_a mode b_dif_s1 b_cm1_s1 b_cm2_s1 b_dif_s2 b_cm1_s2 b_cm2_s2 0 modebias
ireference_b vdd ibias_b 10u
xbias_b ibias_b nbias_b vcm_b mode modeb_b itune_b vdd 0 bias
xmirror_b nbias_b mode b_dif_s3 b_cm1_s3 b_cm2_s3 spare_1 spare_2 spare_3 0 modebias
vspare_1 spare_1 vdd 0
vtune_a itune_a vdd 0
vtune_b itune_b vdd 0
vspare_2 spare_2 vdd 0
vspare_3 spare_3 vdd 0

* Integrator replicas
* Every section is drawn, so section N's OTA is ota_drawnN, which stability.py
* cuts with its wiring out of the extracted section. The wire loads wire_vgN and
* wire_outN in bench_setup.spice are the largest extracted wiring of the
* section's four virtual grounds and four outputs, plus the estimate between
* the sections in spice/licpoly.sp.

* Section 1 integrator replica
* Banks of section 1, 12.5k, 50k and 100k at the virtual ground with its own
* 100k termination, 100k and 50k loads at the output.
.subckt section1 ota_inp ota_inn vgp vgn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb trim vdd half
xota ota_inp ota_inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd 0 ota_drawn1
xbank_p vgn outp modeb trim trim trim 0 capbank cbase=2.143p cstep=0.165p rlead=2.8k split=0.07
xbank_n vgp outn modeb trim trim trim 0 capbank cbase=2.143p cstep=0.165p rlead=2.8k split=0.07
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
.ends section1

* Section 2 integrator replica
* Banks of section 2, 100k, 100k and 25k at the virtual ground and at the
* output, no termination.
.subckt section2 ota_inp ota_inn vgp vgn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb trim vdd half
xota ota_inp ota_inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd 0 ota_drawn2
xbank_p vgn outp modeb trim trim trim 0 capbank cbase=4.82p cstep=0.372p rlead=2.2k
xbank_n vgp outn modeb trim trim trim 0 capbank cbase=4.82p cstep=0.372p rlead=2.2k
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
.ends section2

* Section 3 integrator replica
* Banks of section 3, 100k and 50k at the virtual ground with its own 100k
* termination, 100k and 50k loads at the output, and the 1k isolation resistor
* into the 2 pF sampling capacitor with 50 fF of wire.
.subckt section3 ota_inp ota_inn vgp vgn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb trim vdd half
xota ota_inp ota_inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd 0 ota_drawn3
xbank_p vgn outp modeb trim trim trim 0 capbank cbase=2.20p cstep=0.181p rlead=4.8k
xbank_n vgp outn modeb trim trim trim 0 capbank cbase=2.20p cstep=0.181p rlead=4.8k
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
.ends section3

* Section 1 loops
* Each loop is cut by a series voltage source and a shunt current source at
* the same point, and the loop gain follows from one sweep with each
* (Middlebrook's double injection), so the loading on both sides of the cut
* counts. The loops stay closed at DC, so the transient operating point settles.
xdif_s1 inj_p_dif_s1 inj_n_dif_s1 ret_p_dif_s1 ret_n_dif_s1 c1_dif_s1 c1_dif_s1 c2_dif_s1 c2_dif_s1 b_dif_s1 vcm_a mode modeb_a trim vdd half section1
vinject_p_dif_s1 inj_p_dif_s1 ret_p_dif_s1 dc 0 ac 0.5
iinject_p_dif_s1 0 inj_p_dif_s1 dc 0 ac 0
vinject_n_dif_s1 inj_n_dif_s1 ret_n_dif_s1 dc 0 ac 0.5 180
iinject_n_dif_s1 0 inj_n_dif_s1 dc 0 ac 0 180
xcm1_s1 in_p_cm1_s1 in_n_cm1_s1 in_p_cm1_s1 in_n_cm1_s1 ret_cm1_s1 inj_cm1_s1 c2_cm1_s1 c2_cm1_s1 b_cm1_s1 vcm_a mode modeb_a trim vdd half section1
vinject_cm1_s1 inj_cm1_s1 ret_cm1_s1 dc 0 ac 1
iinject_cm1_s1 0 inj_cm1_s1 dc 0 ac 0
xcm2_s1 in_p_cm2_s1 in_n_cm2_s1 in_p_cm2_s1 in_n_cm2_s1 c1_cm2_s1 c1_cm2_s1 ret_cm2_s1 inj_cm2_s1 b_cm2_s1 vcm_a mode modeb_a trim vdd half section1
vinject_cm2_s1 inj_cm2_s1 ret_cm2_s1 dc 0 ac 1
iinject_cm2_s1 0 inj_cm2_s1 dc 0 ac 0

* Section 2 loops
xdif_s2 inj_p_dif_s2 inj_n_dif_s2 ret_p_dif_s2 ret_n_dif_s2 c1_dif_s2 c1_dif_s2 c2_dif_s2 c2_dif_s2 b_dif_s2 vcm_a mode modeb_a trim vdd half section2
vinject_p_dif_s2 inj_p_dif_s2 ret_p_dif_s2 dc 0 ac 0.5
iinject_p_dif_s2 0 inj_p_dif_s2 dc 0 ac 0
vinject_n_dif_s2 inj_n_dif_s2 ret_n_dif_s2 dc 0 ac 0.5 180
iinject_n_dif_s2 0 inj_n_dif_s2 dc 0 ac 0 180
xcm1_s2 in_p_cm1_s2 in_n_cm1_s2 in_p_cm1_s2 in_n_cm1_s2 ret_cm1_s2 inj_cm1_s2 c2_cm1_s2 c2_cm1_s2 b_cm1_s2 vcm_a mode modeb_a trim vdd half section2
vinject_cm1_s2 inj_cm1_s2 ret_cm1_s2 dc 0 ac 1
iinject_cm1_s2 0 inj_cm1_s2 dc 0 ac 0
xcm2_s2 in_p_cm2_s2 in_n_cm2_s2 in_p_cm2_s2 in_n_cm2_s2 c1_cm2_s2 c1_cm2_s2 ret_cm2_s2 inj_cm2_s2 b_cm2_s2 vcm_a mode modeb_a trim vdd half section2
vinject_cm2_s2 inj_cm2_s2 ret_cm2_s2 dc 0 ac 1
iinject_cm2_s2 0 inj_cm2_s2 dc 0 ac 0

* Section 3 loops
xdif_s3 inj_p_dif_s3 inj_n_dif_s3 ret_p_dif_s3 ret_n_dif_s3 c1_dif_s3 c1_dif_s3 c2_dif_s3 c2_dif_s3 b_dif_s3 vcm_b mode modeb_b trim vdd half section3
vinject_p_dif_s3 inj_p_dif_s3 ret_p_dif_s3 dc 0 ac 0.5
iinject_p_dif_s3 0 inj_p_dif_s3 dc 0 ac 0
vinject_n_dif_s3 inj_n_dif_s3 ret_n_dif_s3 dc 0 ac 0.5 180
iinject_n_dif_s3 0 inj_n_dif_s3 dc 0 ac 0 180
xcm1_s3 in_p_cm1_s3 in_n_cm1_s3 in_p_cm1_s3 in_n_cm1_s3 ret_cm1_s3 inj_cm1_s3 c2_cm1_s3 c2_cm1_s3 b_cm1_s3 vcm_b mode modeb_b trim vdd half section3
vinject_cm1_s3 inj_cm1_s3 ret_cm1_s3 dc 0 ac 1
iinject_cm1_s3 0 inj_cm1_s3 dc 0 ac 0
xcm2_s3 in_p_cm2_s3 in_n_cm2_s3 in_p_cm2_s3 in_n_cm2_s3 c1_cm2_s3 c1_cm2_s3 ret_cm2_s3 inj_cm2_s3 b_cm2_s3 vcm_b mode modeb_b trim vdd half section3
vinject_cm2_s3 inj_cm2_s3 ret_cm2_s3 dc 0 ac 1
iinject_cm2_s3 0 inj_cm2_s3 dc 0 ac 0

.control
set num_threads=1

* Preset the worst margins
* Each loop's figures are preset to failing values, so a loop without a
* crossover gives -999 rather than a stale figure.
set pm_diff_1m = 999
set pm_diff_2m = 999
set pm_cm_1m = 999
set pm_cm_2m = 999
set voltage_sources = ( vinject_p_dif_s1 vinject_n_dif_s1 vinject_cm1_s1 vinject_cm2_s1 vinject_p_dif_s2 vinject_n_dif_s2 vinject_cm1_s2 vinject_cm2_s2 vinject_p_dif_s3 vinject_n_dif_s3 vinject_cm1_s3 vinject_cm2_s3 )
set current_sources = ( iinject_p_dif_s1 iinject_n_dif_s1 iinject_cm1_s1 iinject_cm2_s1 iinject_p_dif_s2 iinject_n_dif_s2 iinject_cm1_s2 iinject_cm2_s2 iinject_p_dif_s3 iinject_n_dif_s3 iinject_cm1_s3 iinject_cm2_s3 )

foreach m 0 1
  foreach k 0 7
    alterparam mode = $m
    alterparam code = $k
    reset
    optran 0 0 0 100n 10u 0

    * Loosen the step control of the operating point's transient
    * Only its end state is used (see sweep.sp). At tt it cut the run's CPU
    * time by a third and left every printed margin and crossover as it was.
    * Set it after each reset, which forgets it.
    option trtol=50

    * Echo the run's conditions once
    if $m = 0
      if $k = 0
        op
        let temperature_now = v(temperature)
        let supply_now = v(vdd)
        echo "bench_temp = $&temperature_now"
        echo "bench_vdd = $&supply_now"
      end
    end

    * Sweep with voltage injection
    echo "stability: mode $m code $k, voltage injection"
    ac dec 40 100 2e9
    set by_voltage = $curplot

    * Sweep with current injection
    echo "stability: mode $m code $k, current injection"
    foreach source $voltage_sources
      alter $source acmag = 0
    end
    foreach source $current_sources
      alter $source acmag = 1
    end
    ac dec 40 100 2e9
    set by_current = $curplot

    * Combine both injections of each differential loop
    * The current sources drive 1 A into each side in antiphase, so the
    * differential current is half their difference.
    foreach loop dif_s1 dif_s2 dif_s3
      let tv = -({$by_voltage}.v(ret_p_$loop) - {$by_voltage}.v(ret_n_$loop))/({$by_voltage}.v(inj_p_$loop) - {$by_voltage}.v(inj_n_$loop))
      let returned = -({$by_current}.i(vinject_p_$loop) - {$by_current}.i(vinject_n_$loop))/2
      let ti = -returned/(1 + returned)
      let loopgain = (tv*ti - 1)/(tv + ti + 2)
      let loopmag = mag(loopgain)
      let loopphase = 180/pi*cph(loopgain)
      let crossing = 0
      let phase_at = -1179
      meas ac crossing when loopmag=1 fall=1
      meas ac phase_at find loopphase at=$&crossing
      let margin = 180 + phase_at
      let crossing_mhz = crossing/1e6
      echo "ugf_mhz_{$loop}_m{$m}_c{$k} = $&crossing_mhz"
      echo "margin_deg_{$loop}_m{$m}_c{$k} = $&margin"
      if $m = 0
        if margin lt $pm_diff_1m
          set pm_diff_1m = "$&margin"
        end
      else
        if margin lt $pm_diff_2m
          set pm_diff_2m = "$&margin"
        end
      end
    end

    * Combine both injections of each common-mode loop
    foreach loop cm1_s1 cm1_s2 cm1_s3 cm2_s1 cm2_s2 cm2_s3
      let tv = -{$by_voltage}.v(ret_$loop)/{$by_voltage}.v(inj_$loop)
      let returned = -{$by_current}.i(vinject_$loop)
      let ti = -returned/(1 + returned)
      let loopgain = (tv*ti - 1)/(tv + ti + 2)
      let loopmag = mag(loopgain)
      let loopphase = 180/pi*cph(loopgain)
      let crossing = 0
      let phase_at = -1179
      meas ac crossing when loopmag=1 fall=1
      meas ac phase_at find loopphase at=$&crossing
      let margin = 180 + phase_at
      let crossing_mhz = crossing/1e6
      echo "ugf_mhz_{$loop}_m{$m}_c{$k} = $&crossing_mhz"
      echo "margin_deg_{$loop}_m{$m}_c{$k} = $&margin"
      if $m = 0
        if margin lt $pm_cm_1m
          set pm_cm_1m = "$&margin"
        end
      else
        if margin lt $pm_cm_2m
          set pm_cm_2m = "$&margin"
        end
      end
    end
  end
end

* Report the worst margins
echo "pm_diff_1m_deg = $pm_diff_1m"
echo "pm_diff_2m_deg = $pm_diff_2m"
echo "pm_cm_1m_deg = $pm_cm_1m"
echo "pm_cm_2m_deg = $pm_cm_2m"
.endc
.end
