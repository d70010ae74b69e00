Tuning comparator block bench

* The sequence follows the loop at 32 MHz. A first strobe after a short auto-zero
* clears the decision with inp at 0 V. Then auto-zero runs for 16 periods, the bank
* integrates for 32, and the strobe comes hold periods after the end of the ramp.
.param period = 31.25n
.param edge = 0.3n
.param hold = 0
.param delta = 0
.param enabled = 1
.param threshold_level = 0.3
.param bank_cap = 2.4p
.param zero_start = {10 * period}
.param ramp_start = {26 * period}
.param ramp_stop = {58 * period}
.param strobe_start = {(58 + hold) * period}
.param charge_current = {bank_cap * (threshold_level + delta) / (32 * period)}

* Supply the block apart from the bench
vblock vdd_block 0 {vdd}
vbench vdd_bench 0 {vdd}

* Drive inn behind the divider's 100 kohm
vthreshold threshold_source 0 {threshold_level}
rthreshold threshold_source inn 100k

* Bias the block from a diode
* The diode's gate goes to vdd when the block is powered down.
ibias pbias 0 {1u * enabled}
xmdiode pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=2u l=4u
xmpullup pbias enable_line vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u
venable enable_line 0 {vdd * enabled}

* Drive auto-zero and the bank's discharge
vzero zero_source 0 pwl(0 {vdd * enabled} {8 * period} {vdd * enabled} {8 * period + edge} 0
+ {zero_start} 0 {zero_start + edge} {vdd * enabled} {ramp_start} {vdd * enabled} {ramp_start + edge} 0)
rzero zero_source autozero 1k

* Strobe once to clear and once to decide
vstrobe strobe_source 0 pwl(0 0 {9 * period} 0 {9 * period + edge} {vdd * enabled}
+ {10 * period} {vdd * enabled} {10 * period + edge} 0 {strobe_start} 0 {strobe_start + edge} {vdd * enabled}
+ {strobe_start + period} {vdd * enabled} {strobe_start + period + edge} 0)
rstrobe strobe_source strobe 1k

* Charge the replica bank
cbank inp 0 {bank_cap}
xmreset inp autozero 0 0 sg13_lv_nmos w=1u l=0.13u
ibank 0 inp pwl(0 0 {ramp_start} 0 {ramp_start + edge} {charge_current}
+ {ramp_stop} {charge_current} {ramp_stop + edge} 0)

* Load the decision like a cell input
cload decision 0 5f

* Start the decision latch in a set state
* The operating point can leave the NAND latch balanced at mid-supply, drawing a
* crowbar current that no real latch holds, and a nodeset did not prevent it.
.ic v(xcomparator.held)=0 v(xcomparator.held_bar)={vdd}

* Place the comparator
xcomparator inp inn autozero strobe decision pbias vdd_block 0 tunecomparator

.control
set num_threads=1
set wrong_decisions = 0

* Each analysis starts a new plot, so values that must outlive one are kept in
* variables rather than vectors.

* Search the threshold at both timings
* Hold 0 is the loop's timing, with the strobe at the end of the ramp. Hold 1
* strobes one period later and gives the preamplifiers that period to settle.
* The bracket widens until its ends decide 0 and 1, then halves ten times, and
* the threshold is inp - inn at the strobe, midway between the last runs on
* either side.
foreach hold_periods 0 1
  echo "tunecomparator_block: threshold search, strobe $hold_periods periods after the ramp"
  alterparam hold = $hold_periods
  let strobe_time = (58 + $hold_periods) * 31.25e-9
  let sample_time = strobe_time + 31.25e-9 - 1e-9
  let stop_time = strobe_time + 2 * 31.25e-9
  set strobe_time = "$&strobe_time"
  set sample_time = "$&sample_time"
  set stop_time = "$&stop_time"
  set low = -0.004
  set high = 0.004
  set low_difference = 0
  set high_difference = 0
  set phase = 0
  set runs = 0
  set halvings = 0
  while $halvings < 10
    * Pick the trial
    if $phase = 0
      set trial = $low
    end
    if $phase = 1
      set trial = $high
    end
    if $phase = 2
      let trial = ($low + $high) / 2
      set trial = "$&trial"
    end

    * Run one sequence
    * Preset each result, so that a failed measure counts as a wrong decision.
    alterparam delta = $trial
    reset
    tran 0.1n $stop_time 0 1n
    let difference_vector = v(inp) - v(inn)
    let supply = v(vdd_block)
    let result = -1
    let difference = 1
    meas tran result find v(decision) at=$sample_time
    meas tran difference find difference_vector at=$strobe_time
    set decided = 0
    if result > supply[0] / 2
      set decided = 1
    end
    if result < -0.5
      echo "tunecomparator_block: no decision at delta $trial"
      let wrong_decisions = $wrong_decisions + 1
      set wrong_decisions = "$&wrong_decisions"
    end
    let difference_mv = 1e3 * difference
    echo "delta $trial: inp - inn $&difference_mv mV, decision $decided"
    let runs = $runs + 1
    set runs = "$&runs"

    * Move the bracket
    if $phase = 2
      if $decided = 1
        set high = $trial
        set high_difference = "$&difference"
      else
        set low = $trial
        set low_difference = "$&difference"
      end
      let halvings = $halvings + 1
      set halvings = "$&halvings"
    end
    if $phase = 1
      if $decided = 1
        set high_difference = "$&difference"
        set phase = 2
      else
        let high = 2 * $high
        set high = "$&high"
      end
    end
    if $phase = 0
      if $decided = 0
        set low_difference = "$&difference"
        set phase = 1
      else
        let low = 2 * $low
        set low = "$&low"
      end
    end

    * Give up on a runaway bracket
    if $runs > 20
      echo "tunecomparator_block: no bracket within 20 runs"
      let wrong_decisions = $wrong_decisions + 1
      set wrong_decisions = "$&wrong_decisions"
      break
    end
  end
  let threshold_mv = 500 * ($low_difference + $high_difference)
  if $hold_periods = 0
    echo "threshold_mv = $&threshold_mv"
  else
    echo "threshold_hold_mv = $&threshold_mv"
  end

  * Check 1 mV either side
  * The run above the threshold at the loop's timing gives the delay, the
  * kickback on inp and the active current.
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  foreach side -1 1
    let trial = $middle + $side * 1e-3
    set trial = "$&trial"
    alterparam delta = $trial
    reset
    tran 0.1n $stop_time 0 1n
    let supply = v(vdd_block)
    let difference_vector = v(inp) - v(inn)
    let result = -1
    let difference = 1
    meas tran result find v(decision) at=$sample_time
    meas tran difference find difference_vector at=$strobe_time
    let difference_mv = 1e3 * difference
    set decided = 0
    if result > supply[0] / 2
      set decided = 1
    end
    let expected = ($side + 1) / 2
    echo "tunecomparator_block: threshold $side mV, inp - inn $&difference_mv mV, decision $decided"
    if $decided <> expected
      let wrong_decisions = $wrong_decisions + 1
      set wrong_decisions = "$&wrong_decisions"
    end
    if $hold_periods = 0
      if $side = 1
        * Measure the delay and the kickback on inp
        let half_supply = supply[0] / 2
        let delay = 1
        meas tran delay trig v(strobe) val=$&half_supply rise=2 targ v(decision) val=$&half_supply rise=1
        let delay_ns = 1e9 * delay
        echo "delay_ns = $&delay_ns"
        let settled = $strobe_time + 0.3e-9
        let held = 0
        let highest = 1
        let lowest = -1
        meas tran held find v(inp) at=$&settled
        meas tran highest max v(inp) from=$&settled to=$stop_time
        meas tran lowest min v(inp) from=$&settled to=$stop_time
        let kickback_uv = 1e6 * max(highest - held, held - lowest)
        echo "kickback_uv = $&kickback_uv"

        * Read the shift of inn
        * The stage-1 tail follows the ramp and drives a current through the inn
        * device's gate into inn, so the divider's tap moves by that current times
        * its 100 kohm.
        let shifted = 1
        meas tran shifted find v(inn) at=$strobe_time
        let inn_shift_uv = 1e6 * (shifted - 0.3)
        echo "inn_shift_uv = $&inn_shift_uv"

        * Read the supply current during the ramp
        let active = 1
        meas tran active avg i(vblock) from=1.25u to=1.75u
        let active_ua = -1e6 * active
        echo "active_ua = $&active_ua"

        * Find the floating nodes' range during the ramp
        let floating_low = 1
        let floating_high = 0
        foreach node second_gate_plus second_gate_minus third_gate_plus third_gate_minus latch_gate_plus latch_gate_minus
          let node_low = 1
          let node_high = 0
          meas tran node_low min v(xcomparator.$node) from=0.82u to=$strobe_time
          meas tran node_high max v(xcomparator.$node) from=0.82u to=$strobe_time
          let floating_low = min(floating_low, node_low)
          let floating_high = max(floating_high, node_high)
        end
        let floating_low_mv = 1e3 * floating_low
        let floating_high_mv = 1e3 * floating_high
        echo "floating_low_mv = $&floating_low_mv"
        echo "floating_high_mv = $&floating_high_mv"
      end
    end
  end
end
echo "wrong_decisions = $wrong_decisions"

* Power down
* pbias goes to vdd and every control line stays low.
echo "tunecomparator_block: powered down"
alterparam enabled = 0
reset
tran 1n 1u
let idle = 1
meas tran idle avg i(vblock) from=0.5u to=1u
let idle_na = -1e9 * idle
echo "idle_na = $&idle_na"
.endc

.end
