Tuning comparator block bench

* The sequence follows the loop at 32 MHz. A first strobe after a short auto-zero
* clears the decision with inp at 0 V, then auto-zero runs for 16 periods, the bank
* integrates for 32 and the strobe comes at the end of the ramp, after hold periods.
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

* supplies
vblock vdd_block 0 {vdd}
vbench vdd_bench 0 {vdd}

* threshold behind the divider's impedance
vthreshold threshold_source 0 {threshold_level}
rthreshold threshold_source inn 100k

* bias diode, pulled to vdd when powered down
ibias pbias 0 {1u * enabled}
xmdiode pbias pbias vdd_bench vdd_bench sg13_lv_pmos w=2u l=4u
xmpullup pbias enable_line vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u
venable enable_line 0 {vdd * enabled}

* auto-zero, also the bank's discharge
vzero zero_source 0 pwl(0 {vdd * enabled} {8 * period} {vdd * enabled} {8 * period + edge} 0
+ {zero_start} 0 {zero_start + edge} {vdd * enabled} {ramp_start} {vdd * enabled} {ramp_start + edge} 0)
rzero zero_source autozero 1k

* strobe, once to clear and once to decide
vstrobe strobe_source 0 pwl(0 0 {9 * period} 0 {9 * period + edge} {vdd * enabled}
+ {10 * period} {vdd * enabled} {10 * period + edge} 0 {strobe_start} 0 {strobe_start + edge} {vdd * enabled}
+ {strobe_start + period} {vdd * enabled} {strobe_start + period + edge} 0)
rstrobe strobe_source strobe 1k

* replica bank, its reset switch and its charging current
cbank inp 0 {bank_cap}
xmreset inp autozero 0 0 sg13_lv_nmos w=1u l=0.13u
ibank 0 inp pwl(0 0 {ramp_start} 0 {ramp_start + edge} {charge_current}
+ {ramp_stop} {charge_current} {ramp_stop + edge} 0)

* standard-cell input load
cload decision 0 5f

* comparator under test
xcomparator inp inn autozero strobe decision pbias vdd_block 0 tunecomparator

.control
set num_threads=1
let period = 31.25e-9
let sample_margin = 1e-9
let errors = 0

* search the threshold at both timings
* Hold 0 is the loop's timing, with the strobe at the end of the ramp. Hold 1
* strobes one period later and leaves out the preamplifiers' lag. The bracket
* widens until its ends decide 0 and 1, then halves ten times, and the threshold
* is inp - inn at the strobe, midway between the last runs on either side.
foreach hold_periods 0 1
  echo "tunecomparator_block: threshold search, strobe $hold_periods periods after the ramp"
  alterparam hold = $hold_periods
  let strobe_time = (58 + $hold_periods) * period
  let sample_time = strobe_time + period - sample_margin
  let stop_time = strobe_time + 2 * period
  let low = -0.004
  let high = 0.004
  let low_difference = 0
  let high_difference = 0
  let phase = 0
  let runs = 0
  let halvings = 0
  while halvings < 10
    * pick the trial
    if phase = 0
      let trial = low
    end
    if phase = 1
      let trial = high
    end
    if phase = 2
      let trial = (low + high) / 2
    end

    * run one sequence
    alterparam delta = $&trial
    reset
    tran 0.1n $&stop_time 0 1n
    let difference_vector = v(inp) - v(inn)
    let supply = v(vdd_block)
    let result = -1
    let difference = 1
    meas tran result find v(decision) at=$&sample_time
    meas tran difference find difference_vector at=$&strobe_time
    let decided = 0
    if result > supply[0] / 2
      let decided = 1
    end
    let difference_mv = 1e3 * difference
    echo "delta $&trial: inp - inn $&difference_mv mV, decision $&decided"
    let runs = runs + 1

    * move the bracket
    if phase = 2
      if decided = 1
        let high = trial
        let high_difference = difference
      else
        let low = trial
        let low_difference = difference
      end
      let halvings = halvings + 1
    end
    if phase = 1
      if decided = 1
        let high_difference = difference
        let phase = 2
      else
        let high = 2 * high
      end
    end
    if phase = 0
      if decided = 0
        let low_difference = difference
        let phase = 1
      else
        let low = 2 * low
      end
    end

    * give up on a runaway bracket
    if runs > 20
      echo "tunecomparator_block: no bracket within 20 runs"
      let errors = errors + 1
      break
    end
  end
  let threshold_mv = 500 * (low_difference + high_difference)
  if $hold_periods = 0
    echo "threshold_mv = $&threshold_mv"
    let threshold_delta = (low + high) / 2
  else
    echo "threshold_hold_mv = $&threshold_mv"
  end
end
.endc

.end
