section trim search

.include bench_header.spice
.include bench_cells.spice
.include bench_section.spice
.include bench_codes.spice
.param code=3

.control
set num_threads=1

* Take every operating point from a transient
* Newton iteration, gmin stepping and source stepping all fail on the
* extracted section and cost about 45 s before ngspice falls back to its
* transient operating point, which takes about 11 s, so go there at once.
optran 0 0 0 100n 10u 0

* Loosen the step control of the operating point's transient
* Only its end state is used, and trtol=50 leaves it as it was (see sweep.sp).
option trtol=50
save v(xip) v(xin) v(xqp) v(xqn) v(vdd) v(temperature)

* Report the conditions
op
let level_now = v(vdd)
set level = "$&level_now"
let temperature_now = v(temperature)
echo "bench_temp = $&temperature_now"
echo "bench_vdd = $level"

foreach m 0 1
  let mode_level = $m*$level
  alter vmode dc = $&mode_level

  * Sweep each code that codes_mask marks
  * The grid spans 0.5 to 1.75 times the IF in steps of 0.05, which holds
  * the peak of every code at the ss and ff extremes.
  foreach c 0 1 2 3 4 5 6 7
    let wanted = floor(codes_mask/2^$c) - 2*floor(codes_mask/2^($c + 1))
    if wanted > 0.5
      set name = "search_m{$m}_c{$c}.raw"
      let trim_level = ($c - 2*floor($c/2))*$level
      alter vtrim0 dc = $&trim_level
      let trim_level = (floor($c/2) - 2*floor($c/4))*$level
      alter vtrim1 dc = $&trim_level
      let trim_level = floor($c/4)*$level
      alter vtrim2 dc = $&trim_level
      if $m = 0
        ac lin 26 0.5e6 1.75e6
      else
        ac lin 26 1e6 3.5e6
      end
      write $name v(xip) v(xin) v(xqp) v(xqn)
    end
  end
end
.endc
.end
