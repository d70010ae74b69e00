Capacitor bank block bench

.param code=0 mode=0
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4)}

* Drive the virtual-ground side
vvg vg 0 dc {vdd / 2} ac 1

* Hold the output side
vout out 0 dc {vdd / 2}

* Set mode and trim through 1 kohm
vmodeb modeb_level 0 dc {vdd * (1 - mode)}
rmodeb modeb_level modeb 1k
vtrim0 trim0_level 0 dc {vdd * bit0}
rtrim0 trim0_level trim0 1k
vtrim1 trim1_level 0 dc {vdd * bit1}
rtrim1 trim1_level trim1 1k
vtrim2 trim2_level 0 dc {vdd * bit2}
rtrim2 trim2_level trim2 1k

* Place the section-1 bank
xbank vg out modeb trim0 trim1 trim2 0 capbank cbase=2.2p cstep=0.2p rlead=2.8k

.control
set num_threads=1
let worst_1m = 0
let worst_2m = 0
let worst_cp_1m = 0
let worst_cp_2m = 0

* Sweep both modes and every code
foreach modeval 0 1
  foreach k 0 1 2 3 4 5 6 7
    echo "capbank_block: mode $modeval code $k"
    alterparam mode = $modeval
    alterparam code = $k
    reset
    ac lin 5 1e6 3e6

    * Split bank impedance at the lead node
    * Report as Ron everything in series but the lead resistor. That includes the lead node's
    * own parasitic, which adds up to 60 ohm in the 2 MHz mode, where half B hangs on it.
    let zbank = 1 / i(vout)
    let zcaps = (v(vg) - v(xbank.lead)) / i(vout)
    let zlead = v(xbank.lead) / i(vout)
    let omega = 2 * pi * frequency

    * Pick the mode frequencies
    if $modeval = 0
      let at_cap = 0
      let at_ron = 1
    else
      let at_cap = 2
      let at_ron = 4
    end

    * Extract capacitance and losses
    let cap_pf = -1e12 / (omega[at_cap] * imag(zbank[at_cap]))
    let ron_ohm = real(zcaps[at_ron])
    let lead_ohm = real(zlead[at_cap])
    let loss = -real(zcaps[at_ron]) / imag(zcaps[at_ron])
    let cp_ff = 1e15 * imag(-i(vvg)[at_cap] - i(vout)[at_cap]) / omega[at_cap]

    * Report this code
    if $modeval = 0
      echo "cap_1m_code{$k}_pf = $&cap_pf"
      echo "ron_1m_code{$k}_ohm = $&ron_ohm"
    else
      echo "cap_2m_code{$k}_pf = $&cap_pf"
      echo "ron_2m_code{$k}_ohm = $&ron_ohm"
    end

    * Carry results past this plot
    set cap_text = "$&cap_pf"
    set loss_text = "$&loss"
    set cp_text = "$&cp_ff"
    set lead_text = "$&lead_ohm"
    setplot const
    let cap_now = $cap_text
    let loss_now = $loss_text
    let cp_now = $cp_text

    * Track the worst figures
    if $modeval = 0
      let worst_1m = max(worst_1m, loss_now)
      let worst_cp_1m = max(worst_cp_1m, cp_now)
    else
      let worst_2m = max(worst_2m, loss_now)
      let worst_cp_2m = max(worst_cp_2m, cp_now)
    end

    * Keep code 3 for the mode ratio
    if $k = 3
      if $modeval = 0
        let cap_1m_code3 = cap_now
        let rlead_ohm = $lead_text
      else
        let cap_2m_code3 = cap_now
      end
    end
    destroy all
  end
end

* Report bank summary
let mode_ratio = cap_1m_code3 / cap_2m_code3
echo "ron_c_w_1m = $&worst_1m"
echo "ron_c_w_2m = $&worst_2m"
echo "mode_ratio = $&mode_ratio"
let worst_cp = max(worst_cp_1m, worst_cp_2m)
echo "cp_vg_1m_ff = $&worst_cp_1m"
echo "cp_vg_2m_ff = $&worst_cp_2m"
echo "cp_vg_ff = $&worst_cp"
echo "rlead_ohm = $&rlead_ohm"
.endc

.end
