licpoly start-up

.include fixture.spice
.include ../spice/pole1.sp
.include ../spice/pole2.sp
.include ../spice/pole3.sp
.include ../spice/licpoly.sp

* Ramp the supply or hold it, and force the integrator outputs
* start = 0 ramps the supply from rest; start = 1 holds it at vdd from the
* first instant with every integrator output forced to force*vdd.
.param code=3 start=0 force=0
vsupply vdd 0 pwl(0 {start*vdd} 10u {vdd})
vsip sip 0 {vdd/2}
vsin sin 0 {vdd/2}
vsqp sqp 0 {vdd/2}
vsqn sqn 0 {vdd/2}
.ic v(xdut.x1ip)={force*vdd} v(xdut.x1in)={force*vdd} v(xdut.x1qp)={force*vdd} v(xdut.x1qn)={force*vdd}
.ic v(xdut.x2ip)={force*vdd} v(xdut.x2in)={force*vdd} v(xdut.x2qp)={force*vdd} v(xdut.x2qn)={force*vdd}
.ic v(xdut.x3ip)={force*vdd} v(xdut.x3in)={force*vdd} v(xdut.x3qp)={force*vdd} v(xdut.x3qn)={force*vdd}

* Probe the worst common-mode and differential errors
* These behavioural sources only observe: they sit outside the filter and draw no current.
bcommon common 0 v=max(max(max(abs((v(xdut.x1ip)+v(xdut.x1in))/2-v(vdd)/2), abs((v(xdut.x1qp)+v(xdut.x1qn))/2-v(vdd)/2)),
+ max(abs((v(xdut.x2ip)+v(xdut.x2in))/2-v(vdd)/2), abs((v(xdut.x2qp)+v(xdut.x2qn))/2-v(vdd)/2))),
+ max(max(abs((v(xdut.x3ip)+v(xdut.x3in))/2-v(vdd)/2), abs((v(xdut.x3qp)+v(xdut.x3qn))/2-v(vdd)/2)),
+ max(abs((v(outip)+v(outin))/2-v(vdd)/2), abs((v(outqp)+v(outqn))/2-v(vdd)/2))))
bdifferential differential 0 v=max(max(max(abs(v(xdut.x1ip)-v(xdut.x1in)), abs(v(xdut.x1qp)-v(xdut.x1qn))),
+ max(abs(v(xdut.x2ip)-v(xdut.x2in)), abs(v(xdut.x2qp)-v(xdut.x2qn)))),
+ max(abs(v(xdut.x3ip)-v(xdut.x3in)), abs(v(xdut.x3qp)-v(xdut.x3qn))))

.control
set num_threads=1
save v(common) v(differential) v(vdd) v(temperature) i(vsupply)

* Start each mode from rest (1), from 0 V (2) and from vdd (3)
* The figure is the largest common-mode error over the last 5 us, so a
* common-mode oscillation counts at its peak. A start that leaves any
* integrator with more than 30 mV of differential output is scored as
* 1000 mV, so a latched or oscillating section fails.
foreach m 0 1
  set worst = 0
  foreach case 1 2 3
    alterparam mode = $m
    if $case = 1
      alterparam start = 0
      alterparam force = 0
    end
    if $case = 2
      alterparam start = 1
      alterparam force = 0
    end
    if $case = 3
      alterparam start = 1
      alterparam force = 1
    end
    reset

    * Step at 50 ns
    * That keeps 10 to 20 points in a period at the CM loops' 1 to 2 MHz crossover, and
    * a 20 ns step gave the same figures to 0.01 uV in twice the time.
    tran 50n 40u uic
    meas tran common_end max v(common) from=35u to=40u
    meas tran differential_end max v(differential) from=35u to=40u
    let score = 1e3*common_end
    if differential_end > 0.03
      let score = 1000
    end
    echo "start case $case mode $m: common mode error $&common_end V, differential $&differential_end V"

    * Report the settled supply current of the start from rest
    * No row reads it. It gives the datasheet the current at every corner, which the
    * supply bench measures at the typical corner alone.
    if $case = 1
      meas tran supply_end avg i(vsupply) from=35u to=40u
      let idle_current = -1e6*supply_end
      if $m = 0
        echo "idle_current_1m_ua = $&idle_current"
      else
        echo "idle_current_2m_ua = $&idle_current"
      end
    end
    if score > $worst
      set worst = "$&score"
    end
  end
  let temperature_now = v(temperature)[0]
  let supply_now = v(vdd)[length(v(vdd))-1]
  echo "bench_temp = $&temperature_now"
  echo "bench_vdd = $&supply_now"
  if $m = 0
    echo "cm_err_1m_mv = $worst"
  else
    echo "cm_err_2m_mv = $worst"
  end
end
.endc
.end
