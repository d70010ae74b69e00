licpoly supply current

.include fixture.spice
.include ../spice/pole1.sp
.include ../spice/pole2.sp
.include ../spice/pole3.sp
.include ../spice/licpoly.sp

* Hold the inputs quiet
* The nominal code 3 is the typical corner's trim code.
.param code=3
vsupply vdd 0 {vdd}
vsip sip 0 {vdd/2}
vsin sin 0 {vdd/2}
vsqp sqp 0 {vdd/2}
vsqn sqn 0 {vdd/2}

.control
set num_threads=1
save i(vsupply) v(vdd) v(temperature)

* Average the current after 30 us in each mode
* Set optran after each reset, which forgets it. Set before, every operating
* point first runs through Newton iteration, gmin stepping and source
* stepping, which all fail, before ngspice falls back to a transient.
foreach m 0 1
  alterparam mode = $m
  reset
  optran 0 0 0 100n 10u 0
  tran 50n 40u
  meas tran supply_average avg i(vsupply) from=30u to=40u
  let current = -1e6*supply_average
  let temperature_now = v(temperature)[0]
  let supply_now = v(vdd)[0]
  echo "bench_temp = $&temperature_now"
  echo "bench_vdd = $&supply_now"
  if $m = 0
    echo "current_1m_ua = $&current"
  else
    echo "current_2m_ua = $&current"
  end
end
.endc
.end
