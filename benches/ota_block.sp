OTA block bench

* supplies and static levels
vsupply_1m vdd_1m 0 {vdd}
vsupply_2m vdd_2m 0 {vdd}
* ramp the start-up copies' supply in 100 ns
* Their supply, bias, mode level and vcm are 0 V at every operating point, so
* the floating replicas cannot upset the operating point of the other copies.
vsupply_start vdd_start 0 pwl(0 0 100n {vdd})
vhalf_start half_start 0 pwl(0 0 100n {vdd/2})
vmode_low low 0 0
vmode_high high 0 {vdd}
vhalf half 0 {vdd/2}

* bias currents sunk from the OTAs
ibias_1m ibias_1m 0 5u
ibias_2m ibias_2m 0 10u

* vcm behind the divider impedance
rvcm_1m half vcm_1m 100k
rvcm_2m half vcm_2m 100k

* OTA in the 1 MHz mode
xota_1m inp_1m inn_1m outp_1m outn_1m cm1_1m cm1_1m cm2_1m cm2_1m ibias_1m vcm_1m low high vdd_1m 0 ota

* OTA in the 2 MHz mode
xota_2m inp_2m inn_2m outp_2m outn_2m cm1_2m cm1_2m cm2_2m cm2_2m ibias_2m vcm_2m high low vdd_2m 0 ota

* close the DC loop through large inductors
* The AC drive enters through large capacitors, so the loop is open above 1 Hz.
lfeed_p1 outp_1m inn_1m 1e9
lfeed_n1 outn_1m inp_1m 1e9
lfeed_p2 outp_2m inn_2m 1e9
lfeed_n2 outn_2m inp_2m 1e9
cdrive_p1 drive_p sense_p1 1
vsense_p1 sense_p1 inp_1m 0
cdrive_n1 drive_n inn_1m 1
cdrive_p2 drive_p inp_2m 1
cdrive_n2 drive_n inn_2m 1

* differential drive
vdrive drive_p 0 dc 0 ac 0.5
edrive drive_n 0 drive_p 0 -1

* resistive load, 30 kohm per side
xrload_p1 outp_1m half 0 rppd w=1u l=115u
xrload_n1 outn_1m half 0 rppd w=1u l=115u
xrload_p2 outp_2m half 0 rppd w=1u l=115u
xrload_n2 outn_2m half 0 rppd w=1u l=115u

* section 1 integrating branches into their virtual-ground networks
* The 2 MHz copy gets half the capacitance, as its bank does.
xrlead_p1 outp_1m lead_p1 0 rppd w=1u l=10.5u
xcint_p1 vgn_1m lead_p1 cap_cmim w=40u l=40u
xrlead_n1 outn_1m lead_n1 0 rppd w=1u l=10.5u
xcint_n1 vgp_1m lead_n1 cap_cmim w=40u l=40u
xrlead_p2 outp_2m lead_p2 0 rppd w=1u l=10.5u
xcint_p2 vgn_2m lead_p2 cap_cmim w=40u l=20u
xrlead_n2 outn_2m lead_n2 0 rppd w=1u l=10.5u
xcint_n2 vgp_2m lead_n2 cap_cmim w=40u l=20u

* virtual-ground networks, 12.5k, 50k and 100k with 0.1 pF
xrvg_in_p1 vgp_1m half 0 rppd w=1u l=47.8u
xrvg_cross_p1 vgp_1m half 0 rppd w=1u l=192u
xrvg_ladder_p1 vgp_1m half 0 rppd w=1u l=384u
cvg_p1 vgp_1m 0 0.1p
xrvg_in_n1 vgn_1m half 0 rppd w=1u l=47.8u
xrvg_cross_n1 vgn_1m half 0 rppd w=1u l=192u
xrvg_ladder_n1 vgn_1m half 0 rppd w=1u l=384u
cvg_n1 vgn_1m 0 0.1p
xrvg_in_p2 vgp_2m half 0 rppd w=1u l=47.8u
xrvg_cross_p2 vgp_2m half 0 rppd w=1u l=192u
xrvg_ladder_p2 vgp_2m half 0 rppd w=1u l=384u
cvg_p2 vgp_2m 0 0.1p
xrvg_in_n2 vgn_2m half 0 rppd w=1u l=47.8u
xrvg_cross_n2 vgn_2m half 0 rppd w=1u l=192u
xrvg_ladder_n2 vgn_2m half 0 rppd w=1u l=384u
cvg_n2 vgn_2m 0 0.1p

* start-up replicas, 1 MHz mode
* Every resistor at the virtual grounds returns to the OTA's own outputs, as in
* section 2 of the filter, so all nodes at 0 V is the dead state under test.
ibias_zero ibias_zero 0 pwl(0 0 100n 5u)
rvcm_zero half_start vcm_zero 100k
xota_zero vgp_zero vgn_zero outp_zero outn_zero cm1_zero cm1_zero cm2_zero cm2_zero ibias_zero vcm_zero low vdd_start vdd_start 0 ota
xrlead_pz outp_zero lead_pz 0 rppd w=1u l=3.96u
xcint_pz vgn_zero lead_pz cap_cmim w=63.25u l=63.25u
xrlead_nz outn_zero lead_nz 0 rppd w=1u l=3.96u
xcint_nz vgp_zero lead_nz cap_cmim w=63.25u l=63.25u
xrback_pz outp_zero vgn_zero 0 rppd w=1u l=95.9u
xrback_nz outn_zero vgp_zero 0 rppd w=1u l=95.9u
cvg_pz vgp_zero 0 0.1p
cvg_nz vgn_zero 0 0.1p
ibias_top ibias_top 0 pwl(0 0 100n 5u)
rvcm_top half_start vcm_top 100k
xota_top vgp_top vgn_top outp_top outn_top cm1_top cm1_top cm2_top cm2_top ibias_top vcm_top low vdd_start vdd_start 0 ota
xrlead_pt outp_top lead_pt 0 rppd w=1u l=3.96u
xcint_pt vgn_top lead_pt cap_cmim w=63.25u l=63.25u
xrlead_nt outn_top lead_nt 0 rppd w=1u l=3.96u
xcint_nt vgp_top lead_nt cap_cmim w=63.25u l=63.25u
xrback_pt outp_top vgn_top 0 rppd w=1u l=95.9u
xrback_nt outn_top vgp_top 0 rppd w=1u l=95.9u
cvg_pt vgp_top 0 0.1p
cvg_nt vgn_top 0 0.1p

* guide the operating point of the open-loop copies
.nodeset v(outp_1m)=0.6 v(outn_1m)=0.6 v(inp_1m)=0.6 v(inn_1m)=0.6
.nodeset v(outp_2m)=0.6 v(outn_2m)=0.6 v(inp_2m)=0.6 v(inn_2m)=0.6

* start inputs and outputs at 0 V and at vdd
.ic v(vgp_zero)=0 v(vgn_zero)=0 v(outp_zero)=0 v(outn_zero)=0
.ic v(vgp_top)={vdd} v(vgn_top)={vdd} v(outp_top)={vdd} v(outn_top)={vdd}

.control
set num_threads=1

* read the bias point
* The pair's drain margin is its VDS above the model's saturation voltage, for
* half A in the 1 MHz mode and both halves in the 2 MHz mode.
echo "ota_block: operating point"
op
let tail_1m_ua = 1e6*@n.xota_1m.xmtail_a.nsg13_lv_nmos[ids]
let tail_2m_ua = 1e6*@n.xota_2m.xmtail_b.nsg13_lv_nmos[ids]
let pair_margin_1m_mv = 1e3*(v(xota_1m.casp_a)-v(xota_1m.tail_a)-@n.xota_1m.xmin_ap.nsg13_lv_nmos[vdss])
let pair_margin_2m_a = 1e3*(v(xota_2m.casp_a)-v(xota_2m.tail_a)-@n.xota_2m.xmin_ap.nsg13_lv_nmos[vdss])
let pair_margin_2m_b = 1e3*(v(xota_2m.casp_b)-v(xota_2m.tail_b)-@n.xota_2m.xmin_bp.nsg13_lv_nmos[vdss])
let pair_margin_2m_mv = min(pair_margin_2m_a, pair_margin_2m_b)
echo "tail_1m_ua = $&tail_1m_ua"
echo "tail_2m_ua = $&tail_2m_ua"
echo "pair_margin_1m_mv = $&pair_margin_1m_mv"
echo "pair_margin_2m_mv = $&pair_margin_2m_mv"

* open-loop gain and unity-gain frequency
* Preset each result so that a failed measure prints a failing value.
echo "ota_block: open-loop response"
ac dec 50 1 1e9
let gain_1m = db(v(outp_1m,outn_1m)/v(inp_1m,inn_1m))
let gain_2m = db(v(outp_2m,outn_2m)/v(inp_2m,inn_2m))
let gain_1m_db = -999
let gain_2m_db = -999
let fu_1m = 0
let fu_2m = 0
meas ac gain_1m_db find gain_1m at=10
meas ac gain_2m_db find gain_2m at=10
meas ac fu_1m when gain_1m=0 fall=1
meas ac fu_2m when gain_2m=0 fall=1
let fu_1m_mhz = fu_1m/1e6
let fu_2m_mhz = fu_2m/1e6
let fu_ratio = fu_2m/max(fu_1m, 1)
echo "gain_1m_db = $&gain_1m_db"
echo "gain_2m_db = $&gain_2m_db"
echo "fu_1m_mhz = $&fu_1m_mhz"
echo "fu_2m_mhz = $&fu_2m_mhz"
echo "fu_ratio = $&fu_ratio"

* input capacitance at 1 MHz, Miller effect included
let cin = imag(i(vsense_p1)/v(inp_1m,inn_1m))/(2*pi*frequency)
let cin_1m_ff = -999
meas ac cin_1m_ff find cin at=1e6
let cin_1m_ff = 1e15*abs(cin_1m_ff)
echo "cin_1m_ff = $&cin_1m_ff"

* input-referred differential noise, 0.5 to 1.5 MHz
* The drive source carries half the differential input, hence the factor 2.
* noise_1m_nv is the mean density over the band, not the value at 1 MHz.
echo "ota_block: noise"
noise v(outp_1m,outn_1m) vdrive lin 11 0.5e6 1.5e6
setplot previous
let density_1m = 2e9*inoise_spectrum
let noise_1m_nv = mean(density_1m)
let noise_1m_at_1mhz_nv = density_1m[5]
echo "noise_1m_nv = $&noise_1m_nv"
echo "noise_1m_at_1mhz_nv = $&noise_1m_at_1mhz_nv"
noise v(outp_2m,outn_2m) vdrive lin 11 0.5e6 1.5e6
setplot previous
let density_2m = 2e9*inoise_spectrum
let noise_2m_nv = mean(density_2m)
echo "noise_2m_nv = $&noise_2m_nv"

* settle and read the idle currents and output common mode
* Shorten the feedback inductors and open the drive capacitors for the
* transient, so each OTA settles as a follower within microseconds.
echo "ota_block: transient settling"
alter lfeed_p1 1e-6
alter lfeed_n1 1e-6
alter lfeed_p2 1e-6
alter lfeed_n2 1e-6
alter cdrive_p1 1e-15
alter cdrive_n1 1e-15
alter cdrive_p2 1e-15
alter cdrive_n2 1e-15
tran 20n 40u 0 100n
meas tran idd_1m_avg avg i(vsupply_1m) from=30u to=40u
meas tran idd_2m_avg avg i(vsupply_2m) from=30u to=40u
let cm_1m = v(outp_1m)+v(outn_1m)
let cm_2m = v(outp_2m)+v(outn_2m)
meas tran cm_1m_avg avg cm_1m from=30u to=40u
meas tran cm_2m_avg avg cm_2m from=30u to=40u
meas tran half_avg avg v(half) from=30u to=40u
meas tran supply_v avg v(vdd_1m) from=30u to=40u
echo "supply_v = $&supply_v"
let idd_1m_ua = -1e6*idd_1m_avg
let idd_2m_ua = -1e6*idd_2m_avg
let idd_ratio = idd_2m_ua/idd_1m_ua
let cm_err_1m_mv = 1e3*(cm_1m_avg/2 - half_avg)
let cm_err_2m_mv = 1e3*(cm_2m_avg/2 - half_avg)
echo "idd_1m_ua = $&idd_1m_ua"
echo "idd_2m_ua = $&idd_2m_ua"
echo "idd_ratio = $&idd_ratio"
echo "cm_err_1m_mv = $&cm_err_1m_mv"
echo "cm_err_2m_mv = $&cm_err_2m_mv"

* start from the forced states
* uic starts every node not named in .ic at 0 V as well.
echo "ota_block: start-up from 0 V and from vdd"
tran 20n 30u 0 100n uic
let start_zero = (v(outp_zero)+v(outn_zero))/2 - v(half)
let start_top = (v(outp_top)+v(outn_top))/2 - v(half)
let start_zero_mv = 1e3*abs(start_zero)
let start_top_mv = 1e3*abs(start_top)
meas tran start_zero_20us_mv find start_zero_mv at=20u
meas tran start_top_20us_mv find start_top_mv at=20u
echo "start_zero_20us_mv = $&start_zero_20us_mv"
echo "start_top_20us_mv = $&start_top_20us_mv"
let settle_zero_us = 999
let settle_top_us = 999
meas tran settle_zero_us when start_zero_mv=30 fall=last
meas tran settle_top_us when start_top_mv=30 fall=last
let settle_zero_us = 1e6*settle_zero_us
let settle_top_us = 1e6*settle_top_us
echo "settle_zero_us = $&settle_zero_us"
echo "settle_top_us = $&settle_top_us"

.endc
.end
