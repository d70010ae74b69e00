licpoly response at one code

.include bench_header.spice
.include bench_cells.spice
.include bench_filter.spice
.include bench_setup.spice

* Drive I or Q alone
* The trim pins start at the searched code from bench_setup.spice, and the
* control section later moves them to the nominal code 3 with alter.
vsupply vdd 0 {vdd}
vsip sip 0 dc {vdd/2} ac 0.5
vsin sin 0 dc {vdd/2} ac 0.5 180
vsqp sqp 0 dc {vdd/2} ac 0
vsqn sqn 0 dc {vdd/2} ac 0 180

.control
set num_threads=1
optran 0 0 0 100n 10u 0
save v(outip) v(outin) v(outqp) v(outqn) v(vdd) v(temperature)
save v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in)
save v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn)

* Report the conditions
op
let level_now = v(vdd)
set level = "$&level_now"
let temperature_now = v(temperature)
echo "bench_temp = $&temperature_now"
echo "bench_vdd = $level"

* Run the searched code (0), then the nominal code (1)
foreach nominal 0 1
  if $nominal = 1
    alter vtrim0 dc = $level
    alter vtrim1 dc = $level
    alter vtrim2 dc = 0
  end
  foreach m 0 1
    let mode_level = $m*$level
    alter vmode dc = $&mode_level
    set name_i = "response_m{$m}_n{$nominal}_i.raw"
    set name_q = "response_m{$m}_n{$nominal}_q.raw"

    * Check the operating point
    if $nominal = 0
      op
      set name = "op_m{$m}.raw"
      write $name v(outip) v(outin) v(outqp) v(outqn) v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in) v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn) v(vdd)
    end

    * Sweep with I alone, then Q alone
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
end
.endc
.end
