licpoly response sweep

.include bench_header.spice
.include bench_cells.spice
.include bench_filter.spice

* Drive I or Q alone
* The control section switches the AC drive and the pin levels with alter,
* which keeps the parsed circuit and so the mismatch draw of the run.
.param code=3
vsupply vdd 0 {vdd}
vsip sip 0 dc {vdd/2} ac 0.5
vsin sin 0 dc {vdd/2} ac 0.5 180
vsqp sqp 0 dc {vdd/2} ac 0
vsqn sqn 0 dc {vdd/2} ac 0 180

.control
set num_threads=1

* Take every operating point from a transient
* Newton iteration, gmin stepping and source stepping all fail on the whole
* filter and cost about 15 s for each analysis before ngspice falls back to
* its transient operating point, so go to that fallback at once.
optran 0 0 0 100n 10u 0
save v(outip) v(outin) v(outqp) v(outqn) v(vdd) v(temperature)
save v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in)
save v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn)

* Report the conditions
* Analyses start new plots, so keep the supply level in a variable
op
let level_now = v(vdd)
set level = "$&level_now"
let temperature_now = v(temperature)
echo "bench_temp = $&temperature_now"
echo "bench_vdd = $level"

foreach m 0 1
  let mode_level = $m*$level
  alter vmode dc = $&mode_level

  * Check the operating point at the nominal code
  alter vtrim0 dc = $level
  alter vtrim1 dc = $level
  alter vtrim2 dc = 0
  op
  set name = "op_m{$m}.raw"
  write $name v(outip) v(outin) v(outqp) v(outqn) v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in) v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn) v(vdd)

  * Sweep every code with I alone, then Q alone
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        let code_now = 4*$bit2 + 2*$bit1 + $bit0
        set name_i = "sweep_m{$m}_c{$&code_now}_i.raw"
        set name_q = "sweep_m{$m}_c{$&code_now}_q.raw"
        let trim_level = $bit0*$level
        alter vtrim0 dc = $&trim_level
        let trim_level = $bit1*$level
        alter vtrim1 dc = $&trim_level
        let trim_level = $bit2*$level
        alter vtrim2 dc = $&trim_level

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
  end
end
.endc
.end
