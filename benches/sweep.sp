licpoly trim search sweep

.include bench_header.spice
.include bench_cells.spice
.include bench_filter.spice
.include bench_codes.spice
.csparam supply_level={vdd}

* Drive a quadrature input at +IF
* I is driven at 0 degrees and Q at -90 degrees, so one sweep gives the +IF
* response at the I output, the same sum that the I-alone and Q-alone
* sweeps of response.sp give. The code split_code alone is swept with I
* alone and Q alone, as response.sp sweeps it, so that the response bench
* can take its figures from the search when the corner is the search's own
* conditions. The control section switches the pin levels and drives with
* alter, which keeps the parsed circuit and so the mismatch draw.
.param code=3
vsupply vdd 0 {vdd}
vsip sip 0 dc {vdd/2} ac 0.5
vsin sin 0 dc {vdd/2} ac 0.5 180
vsqp sqp 0 dc {vdd/2} ac 0.5 -90
vsqn sqn 0 dc {vdd/2} ac 0.5 90

.control
set num_threads=1

* Take every operating point from a transient
* Newton iteration, gmin stepping and source stepping all fail on the whole
* filter and cost about 15 s for each analysis before ngspice falls back to
* its transient operating point, so go to that fallback at once.
optran 0 0 0 100n 10u 0

* Loosen the step control of that transient
* Only its end state is used. trtol=50 cut its Newton iterations by 38 to
* 54 % and moved no common mode by more than 0.03 mV and no centre or
* bandwidth by more than 0.001 % at tt, ss_cold and ff_hot, both modes, codes
* 0 and 7. trtol=1000 stopped with timestep too small.
option trtol=50

set level = "$&supply_level"
save v(outip) v(outin) v(vdd) v(temperature)
save v(outqp) v(outqn) v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in)
save v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn)

* Keep each sweep's operating point as a plot of its own
* Every analysis takes its operating point afresh, so the check below reads
* the point of the mode's first sweep instead of running an op of its own.
option keepopinfo

foreach m 0 1
  let mode_level = $m*$level
  alter vmode dc = $&mode_level
  set checked = 0

  * Sweep each code that codes_mask marks
  foreach c 0 1 2 3 4 5 6 7
    let wanted = floor(codes_mask/2^$c) - 2*floor(codes_mask/2^($c + 1))
    if wanted > 0.5
      let trim_level = ($c - 2*floor($c/2))*$level
      alter vtrim0 dc = $&trim_level
      let trim_level = (floor($c/2) - 2*floor($c/4))*$level
      alter vtrim1 dc = $&trim_level
      let trim_level = floor($c/4)*$level
      alter vtrim2 dc = $&trim_level
      if split_code = $c
        * Sweep I alone, then Q alone, for the four transfer functions
        alter vsqp acmag = 0
        alter vsqn acmag = 0
        if $m = 0
          ac lin 461 0.2e6 2.5e6
        else
          ac lin 461 0.4e6 5e6
        end
        set name = "sweep_m{$m}_c{$c}_i.raw"
        write $name v(outip) v(outin) v(outqp) v(outqn)
        alter vsip acmag = 0
        alter vsin acmag = 0
        alter vsqp acmag = 0.5
        alter vsqn acmag = 0.5
        alter vsqp acphase = 0
        alter vsqn acphase = 180
        if $m = 0
          ac lin 461 0.2e6 2.5e6
        else
          ac lin 461 0.4e6 5e6
        end
        set name = "sweep_m{$m}_c{$c}_q.raw"
        write $name v(outip) v(outin) v(outqp) v(outqn)

        * Return to the quadrature drive
        alter vsip acmag = 0.5
        alter vsin acmag = 0.5
        alter vsqp acphase = -90
        alter vsqn acphase = 90
      else
        if $m = 0
          ac lin 461 0.2e6 2.5e6
        else
          ac lin 461 0.4e6 5e6
        end
        set name = "sweep_m{$m}_c{$c}.raw"
        write $name v(outip) v(outin)
      end

      * Check the operating point of the mode's first sweep
      if $checked = 0
        setplot previous
        set name = "op_m{$m}.raw"
        write $name v(outip) v(outin) v(outqp) v(outqn) v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in) v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn) v(vdd)
        let temperature_now = v(temperature)
        let supply_now = v(vdd)
        echo "bench_temp = $&temperature_now"
        echo "bench_vdd = $&supply_now"
        set checked = 1
      end
    end
  end
end
.endc
.end
