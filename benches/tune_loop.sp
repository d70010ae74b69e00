licpoly tuning loop

.include bench_header.spice
.include bench_cells.spice
.include bench_loop.spice
.include bench_setup.spice

* Supply the filter's bias block and the loop apart
* The loop's supply carries the analog part and the standard-cell buffers,
* so its current is the loop's own. The logic in d_cosim draws none.
vsupply vdd 0 {vdd}
vloop vloop 0 {vdd}
btemperature temperature 0 v=temper

* Bias from the filter's bias block
ireference vdd ibias 10u
xbias ibias nbias vcm 0 modeb itune vdd 0 bias

* Clock from the crystal oscillator
* A square wave with 0.5 ns edges through 50 ohm into 20 fF of wire. It stays
* low until shortly before the reset's release, as the system holds it.
vclock clock_source 0 pulse(0 {vdd} {clock_start} 0.5n 0.5n {0.5 / clock_hz - 0.5n} {1 / clock_hz})
rclock clock_source clk 50
cclock clk 0 20f

* Release the reset
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + 0.5n} {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 10f

* Sense the logic's inputs
* One threshold at vdd/2, as a kit cell's input switches. Two thresholds would
* pass an unknown state between them, and Verilog counts both 0 to x and x to 1
* as rising edges, so the logic would see some clock edges twice. The
* decision passes a kit buffer first, as it would into a flip-flop.
xbufdecision decision_cell decision vloop 0 sg13g2_buf_1
abridgein [decision_cell rst_n clk] [decision_digital rst_n_digital clk_digital] logic_input
.model logic_input adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p)

* Run the logic
* The first node of each list is the wrapper vector's most significant bit.
alogic [decision_digital rst_n_digital clk_digital]
+ [strobe_digital integrate_digital discharge_digital enable_digital done_digital code2_digital code1_digital code0_digital]
+ tune_logic
.model tune_logic d_cosim simulation="ivlng" sim_args=["tune_cosim.vvp"]

* Drive the analog part through kit buffers
* The bridge stands in for the flip-flop's output stage with a 50 ps edge, and
* each net into the analog part then passes a real sg13g2_buf_1 on the loop's
* supply, the smallest buffer, whose leakage counts in the loop's idle current.
* done leaves the loop for the system and drives no analog net here.
abridgeout [code0_digital code1_digital code2_digital done_digital enable_digital discharge_digital integrate_digital strobe_digital]
+ [code0_logic code1_logic code2_logic done_logic enable_logic discharge_logic integrate_logic strobe_logic] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xbufcode0 code0 code0_logic vloop 0 sg13g2_buf_1
xbufcode1 code1 code1_logic vloop 0 sg13g2_buf_1
xbufcode2 code2 code2_logic vloop 0 sg13g2_buf_1
xbufenable enable enable_logic vloop 0 sg13g2_buf_1
xbufdischarge discharge discharge_logic vloop 0 sg13g2_buf_1
xbufintegrate integrate integrate_logic vloop 0 sg13g2_buf_1
xbufstrobe strobe strobe_logic vloop 0 sg13g2_buf_1

* Place the loop
xloop code0 code1 code2 discharge integrate strobe enable decision itune vloop 0 tune

* Loosen the relative tolerance and tie floating nodes
* The header's 1e-4 costs 40% more iterations here and moves the bank's
* voltage at the strobes by at most 0.03%, against the 0.5% budget. The
* comparator's storage nodes and the bank's plates float while the loop is
* off, and at ss_cold the transient operating point then stopped on a time
* step too small. A 1 Tohm shunt on every node lets it converge and moves
* the idle current by well under 1 nA.
.option reltol=1e-3 rshunt=1e12

.control
set num_threads=1

save v(code0) v(code1) v(code2) v(done_logic) v(enable) v(rst_n) i(vloop) v(vdd) v(temperature)
tran 5n $&stop_time

* Time the run from the reset's release to done
let level = v(vdd)[0] / 2
meas tran reset_time when v(rst_n) = level rise=1
meas tran done_time when v(done_logic) = level rise=1
let time_us = 1e6 * (done_time - reset_time)
echo "time_us = $&time_us"

* Read the code
let read_time = stop_time - 10n
meas tran code0_end find v(code0) at=$&read_time
meas tran code1_end find v(code1) at=$&read_time
meas tran code2_end find v(code2) at=$&read_time
let code = (code0_end gt level) + 2 * (code1_end gt level) + 4 * (code2_end gt level)
echo "code = $&code"

* Average the loop's current while tuning and after done
* The idle window starts idle_delay after done, once the powered-down nodes
* have settled.
let idle_start = done_time + idle_delay
meas tran active_current avg i(vloop) from=$&reset_time to=$&done_time
meas tran idle_current avg i(vloop) from=$&idle_start to=$&read_time
let active_ua = -1e6 * active_current
let idle_analog_na = -1e9 * idle_current
echo "active_ua = $&active_ua"
echo "idle_analog_na = $&idle_analog_na"

* Report the run's conditions
let temperature_now = v(temperature)[0]
let supply_now = v(vdd)[0]
echo "bench_temp = $&temperature_now"
echo "bench_vdd = $&supply_now"
.endc
.end
