Bias and mirror bank block bench

* Supply the blocks
vsupply vdd 0 dc {vdd}

* Push the 10 uA reference
iref vdd ibias dc 10u

* Step the mode pin through 1 kohm
vmode mode_level 0 pwl 0 0 10u 0 10.01u {vdd}
rmode mode_level mode 1k

* Place the blocks
xbias ibias nbias vcm mode modeb itune vdd 0 bias
xmirror nbias mode b1i b1q b2i b2q b3i b3q 0 modebias

* Load the tuning loop's leg
* Its own supply reads the leg's current apart from the blocks.
vloadtune itune 0 dc {vdd}

* Load each output with an OTA bias diode
* Give every load its own supply so its current reads apart from the blocks.
vload1i load1i 0 dc {vdd}
xload1i b1i b1i load1i load1i sg13_lv_pmos w=4u l=2u
vload1q load1q 0 dc {vdd}
xload1q b1q b1q load1q load1q sg13_lv_pmos w=4u l=2u
vload2i load2i 0 dc {vdd}
xload2i b2i b2i load2i load2i sg13_lv_pmos w=4u l=2u
vload2q load2q 0 dc {vdd}
xload2q b2q b2q load2q load2q sg13_lv_pmos w=4u l=2u
vload3i load3i 0 dc {vdd}
xload3i b3i b3i load3i load3i sg13_lv_pmos w=4u l=2u
vload3q load3q 0 dc {vdd}
xload3q b3q b3q load3q load3q sg13_lv_pmos w=4u l=2u

.control
set num_threads=1
echo "bias_block: transient, 1 MHz mode to 10 us, 2 MHz mode after"
tran 10n 20u

* Average over settled windows
meas tran supply_1m avg v(vdd) from=8u to=10u
meas tran vcm_1m avg v(vcm) from=8u to=10u
meas tran vcm_2m avg v(vcm) from=18u to=20u
meas tran idd_1m avg i(vsupply) from=8u to=10u
meas tran idd_2m avg i(vsupply) from=18u to=20u
meas tran modeb_1m avg v(modeb) from=8u to=10u
meas tran modeb_2m avg v(modeb) from=18u to=20u

* Report supply and vcm
let vdd_v = supply_1m
let vcm_err_1m = 1e3 * (vcm_1m - supply_1m / 2)
let vcm_err_2m = 1e3 * (vcm_2m - supply_1m / 2)
let vcm_err_mv = vcm_err_1m
if abs(vcm_err_2m) > abs(vcm_err_1m)
  let vcm_err_mv = vcm_err_2m
end
let idd_bias_1m_ua = -1e6 * idd_1m
let idd_bias_2m_ua = -1e6 * idd_2m
echo "vdd_v = $&vdd_v"
echo "vcm_err_mv = $&vcm_err_mv"
echo "modeb_1m_v = $&modeb_1m"
echo "modeb_2m_v = $&modeb_2m"
echo "idd_bias_1m_ua = $&idd_bias_1m_ua"
echo "idd_bias_2m_ua = $&idd_bias_2m_ua"

* Report the tuning loop's leg
meas tran loadtune_1m avg i(vloadtune) from=8u to=10u
let i_tune_ua = -1e6 * loadtune_1m
echo "i_tune_ua = $&i_tune_ua"

* Report mirror headroom
meas tran pin_b1i_2m_v avg v(b1i) from=18u to=20u
meas tran switched_b1i_2m_v avg v(xmirror.b1i_mode) from=18u to=20u

* Report every mirror output
let ib_min_1m_ua = 1e3
let ib_max_1m_ua = 0
let ib_min_2m_ua = 1e3
let ib_max_2m_ua = 0
foreach output 1i 1q 2i 2q 3i 3q
  meas tran load{$output}_1m avg i(vload{$output}) from=8u to=10u
  meas tran load{$output}_2m avg i(vload{$output}) from=18u to=20u
  let current_1m = -1e6 * load{$output}_1m
  let current_2m = -1e6 * load{$output}_2m
  echo "i_b{$output}_1m_ua = $&current_1m"
  echo "i_b{$output}_2m_ua = $&current_2m"
  let ib_min_1m_ua = min(ib_min_1m_ua, current_1m)
  let ib_max_1m_ua = max(ib_max_1m_ua, current_1m)
  let ib_min_2m_ua = min(ib_min_2m_ua, current_2m)
  let ib_max_2m_ua = max(ib_max_2m_ua, current_2m)
end
echo "ib_min_1m_ua = $&ib_min_1m_ua"
echo "ib_max_1m_ua = $&ib_max_1m_ua"
echo "ib_min_2m_ua = $&ib_min_2m_ua"
echo "ib_max_2m_ua = $&ib_max_2m_ua"
.endc

.end
