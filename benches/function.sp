licpoly function in the time domain

.include fixture.spice
.include ../spice/pole1.sp
.include ../spice/pole2.sp
.include ../spice/pole3.sp
.include ../spice/licpoly.sp

* Drive one quadrature tone at the IF
* direction = 1 puts the tone at +IF (Q lags I), -1 at -IF (Q leads). The
* nominal code 3 is the typical corner's trim code.
.param code=3 direction=1 amplitude=40m
.param tone={1e6*(1+mode)}
vsupply vdd 0 {vdd}
vsip sip 0 dc {vdd/2} sin({vdd/2} {amplitude/2} {tone} 0 0 90)
vsin sin 0 dc {vdd/2} sin({vdd/2} {-amplitude/2} {tone} 0 0 90)
vsqp sqp 0 dc {vdd/2} sin({vdd/2} {direction*amplitude/2} {tone} 0 0 0)
vsqn sqn 0 dc {vdd/2} sin({vdd/2} {-direction*amplitude/2} {tone} 0 0 0)

* Probe the differential outputs
bdifferentiali outputi 0 v=v(outip)-v(outin)
bdifferentialq outputq 0 v=v(outqp)-v(outqn)

.control
set num_threads=1
save v(outputi) v(outputq) v(vdd) v(temperature)

* Pass +IF, then -IF, in each mode
* The filter settles within 10 us, and the rms is taken over the next 10 us,
* a whole number of tone periods.
* Each analysis starts a new plot, so results that must outlive it are kept
* in variables.
* Set optran after each reset, which forgets it. Set before, every operating
* point first runs through Newton iteration, gmin stepping and source
* stepping, which all fail, before ngspice falls back to a transient.
foreach m 0 1
  alterparam mode = $m
  alterparam direction = 1
  reset
  optran 0 0 0 100n 10u 0
  tran 10n 20u
  meas tran wanted_i rms v(outputi) from=10u to=20u
  meas tran wanted_q rms v(outputq) from=10u to=20u
  set wanted_i_value = "$&wanted_i"
  set wanted_q_value = "$&wanted_q"
  alterparam direction = -1
  reset
  optran 0 0 0 100n 10u 0
  tran 10n 20u
  meas tran image_i rms v(outputi) from=10u to=20u
  meas tran image_q rms v(outputq) from=10u to=20u
  let rejection_i = 20*log10($wanted_i_value/image_i)
  let rejection_q = 20*log10($wanted_q_value/image_q)
  let rejection = rejection_i
  if rejection_q < rejection_i
    let rejection = rejection_q
  end
  echo "mode $m: wanted $wanted_i_value V and $wanted_q_value V rms, image $&image_i V and $&image_q V rms"
  let temperature_now = v(temperature)[0]
  let supply_now = v(vdd)[0]
  echo "bench_temp = $&temperature_now"
  echo "bench_vdd = $&supply_now"
  if $m = 0
    echo "tran_irr_1m_db = $&rejection"
  else
    echo "tran_irr_2m_db = $&rejection"
  end
end
.endc
.end
