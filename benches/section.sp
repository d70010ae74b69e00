section response at one code

.include bench_header.spice
.include bench_cells.spice
.include bench_section.spice
.include bench_setup.spice

.control
set num_threads=1
optran 0 0 0 100n 10u 0

* Loosen the step control of the operating point's transient
* Only its end state is used, and trtol=50 leaves it as it was (see sweep.sp).
option trtol=50
save v(xip) v(xin) v(xqp) v(xqn) v(vdd) v(temperature)
let level_now = @vsupply[dc]
set level = "$&level_now"

* Run the searched code (0), then the nominal code 3 (1)
foreach nominal 0 1
  if $nominal = 1
    alter vtrim0 dc = $level
    alter vtrim1 dc = $level
    alter vtrim2 dc = 0
  end
  foreach m 0 1
    let mode_level = $m*$level
    alter vmode dc = $&mode_level

    * Check the operating point and report the conditions
    if $nominal = 0
      op
      let temperature_now = v(temperature)
      let supply_now = v(vdd)
      echo "bench_temp = $&temperature_now"
      echo "bench_vdd = $&supply_now"
      set name = "op_m{$m}.raw"
      write $name v(xip) v(xin) v(xqp) v(xqn) v(vdd)
    end

    * Sweep around the peak
    set name = "section_m{$m}_n{$nominal}.raw"
    if $m = 0
      ac lin 26 0.5e6 1.75e6
    else
      ac lin 26 1e6 3.5e6
    end
    write $name v(xip) v(xin) v(xqp) v(xqn)
  end
end
.endc
.end
