licpoly response at one code

.include bench_header.spice
.include bench_cells.spice
.include bench_filter.spice
.include bench_setup.spice

* Drive I or Q alone
* The trim pins start at the searched code from bench_setup.spice. Unless
* that is the nominal code 3, the control section then moves them to code 3
* and sweeps it once more with a quadrature drive at +IF.
.csparam searched_code={code}
.csparam supply_level={vdd}
vsupply vdd 0 {vdd}
vsip sip 0 dc {vdd/2} ac 0.5
vsin sin 0 dc {vdd/2} ac 0.5 180
vsqp sqp 0 dc {vdd/2} ac 0
vsqn sqn 0 dc {vdd/2} ac 0 180

.control
set num_threads=1
optran 0 0 0 100n 10u 0

* Loosen the step control of the operating point's transient
* Only its end state is used, and trtol=50 leaves it as it was (see sweep.sp).
option trtol=50

set level = "$&supply_level"
save v(outip) v(outin) v(outqp) v(outqn) v(vdd) v(temperature)
save v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in)
save v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn)

* Keep each sweep's operating point as a plot of its own
* Every analysis takes its operating point afresh, so the check below reads
* the point of the I-alone sweep instead of running an op of its own.
option keepopinfo

* Run the searched code in both modes
foreach m 0 1
  let mode_level = $m*$level
  alter vmode dc = $&mode_level
  set name_i = "response_m{$m}_i.raw"
  set name_q = "response_m{$m}_q.raw"

  * Sweep with I alone
  alter vsip acmag = 0.5
  alter vsin acmag = 0.5
  alter vsqp acmag = 0
  alter vsqn acmag = 0
  if $m = 0
    ac lin 461 0.2e6 2.5e6
  else
    ac lin 461 0.4e6 5e6
  end
  write $name_i v(outip) v(outin) v(outqp) v(outqn)

  * Check the operating point and report the conditions
  setplot previous
  set name = "op_m{$m}.raw"
  write $name v(outip) v(outin) v(outqp) v(outqn) v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in) v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn) v(vdd)
  let temperature_now = v(temperature)
  let supply_now = v(vdd)
  echo "bench_temp = $&temperature_now"
  echo "bench_vdd = $&supply_now"

  * Sweep with Q alone
  alter vsip acmag = 0
  alter vsin acmag = 0
  alter vsqp acmag = 0.5
  alter vsqn acmag = 0.5
  if $m = 0
    ac lin 461 0.2e6 2.5e6
  else
    ac lin 461 0.4e6 5e6
  end
  write $name_q v(outip) v(outin) v(outqp) v(outqn)
end

* Sweep the nominal code at +IF, as the search's sweep does
if searched_code <> 3
  alter vtrim0 dc = $level
  alter vtrim1 dc = $level
  alter vtrim2 dc = 0
  alter vsip acmag = 0.5
  alter vsin acmag = 0.5
  alter vsqp acmag = 0.5
  alter vsqn acmag = 0.5
  alter vsqp acphase = -90
  alter vsqn acphase = 90
  foreach m 0 1
    let mode_level = $m*$level
    alter vmode dc = $&mode_level
    set name = "response_m{$m}_nominal.raw"
    if $m = 0
      ac lin 461 0.2e6 2.5e6
    else
      ac lin 461 0.4e6 5e6
    end
    write $name v(outip) v(outin)
  end
end
.endc
.end
