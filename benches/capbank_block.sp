Capacitor bank block bench

.param code=0 mode=0
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4)}

* Set mode and trim through 1 kohm
vmodeb modeb_level 0 dc {vdd * (1 - mode)}
rmodeb modeb_level modeb 1k
vtrim0 trim0_level 0 dc {vdd * bit0}
rtrim0 trim0_level trim0 1k
vtrim1 trim1_level 0 dc {vdd * bit1}
rtrim1 trim1_level trim1 1k
vtrim2 trim2_level 0 dc {vdd * bit2}
rtrim2 trim2_level trim2 1k

* Place each section's bank
* Each bank's virtual-ground side is driven and its output side held at vdd/2.
vvg1 vg1 0 dc {vdd / 2} ac 1
vout1 out1 0 dc {vdd / 2}
xbank1 vg1 out1 modeb trim0 trim1 trim2 0 capbank cbase=2.143p cstep=0.165p rlead=2.8k split=0.07
vvg2 vg2 0 dc {vdd / 2} ac 1
vout2 out2 0 dc {vdd / 2}
xbank2 vg2 out2 modeb trim0 trim1 trim2 0 capbank cbase=4.82p cstep=0.372p rlead=2.2k
vvg3 vg3 0 dc {vdd / 2} ac 1
vout3 out3 0 dc {vdd / 2}
xbank3 vg3 out3 modeb trim0 trim1 trim2 0 capbank cbase=2.20p cstep=0.181p rlead=4.8k

.control
set num_threads=1
set loss_1m = 0
set loss_2m = 0
set cp_1m = 0
set cp_2m = 0
set ratio_low = 9
set ratio_high = 0

* Sweep both modes and every code
foreach k 0 1 2 3 4 5 6 7
  foreach modeval 0 1
    echo "capbank_block: mode $modeval code $k"
    alterparam mode = $modeval
    alterparam code = $k
    reset
    ac lin 5 1e6 3e6
    let omega = 2 * pi * real(frequency)

    * Pick the mode frequencies
    * Capacitance is read at the bottom of the band and the loss at its top.
    if $modeval = 0
      let at_cap = 0
      let at_loss = 1
    else
      let at_cap = 2
      let at_loss = 4
    end

    foreach section 1 2 3
      * Split bank impedance at the lead node
      * Everything in series but the lead resistor counts as switch loss,
      * including the lead node's own parasitic.
      let zbank = 1 / i(vout{$section})
      let zcaps = (v(vg{$section}) - v(xbank{$section}.lead)) / i(vout{$section})
      let cap_pf = -1e12 / (omega[at_cap] * imag(zbank[at_cap]))
      let loss = -real(zcaps[at_loss]) / imag(zcaps[at_loss])
      let cp_ff = 1e15 * imag(-i(vvg{$section})[at_cap] - i(vout{$section})[at_cap]) / omega[at_cap]
      echo "section{$section}_mode{$modeval}_code{$k}: cap_pf = $&cap_pf loss = $&loss cp_ff = $&cp_ff"

      * Track the worst figures
      if $modeval = 0
        if loss gt $loss_1m
          set loss_1m = "$&loss"
        end
        if cp_ff gt $cp_1m
          set cp_1m = "$&cp_ff"
        end
        set cap_1m_s{$section} = "$&cap_pf"
      else
        if loss gt $loss_2m
          set loss_2m = "$&loss"
        end
        if cp_ff gt $cp_2m
          set cp_2m = "$&cp_ff"
        end

        * Compare the modes at this code
        if $section = 1
          let ratio = $cap_1m_s1 / cap_pf
        end
        if $section = 2
          let ratio = $cap_1m_s2 / cap_pf
        end
        if $section = 3
          let ratio = $cap_1m_s3 / cap_pf
        end
        if ratio lt $ratio_low
          set ratio_low = "$&ratio"
        end
        if ratio gt $ratio_high
          set ratio_high = "$&ratio"
        end
      end
    end
  end
end

* Report bank summary
echo "ron_c_w_1m = $loss_1m"
echo "ron_c_w_2m = $loss_2m"
echo "cp_vg_1m_ff = $cp_1m"
echo "cp_vg_2m_ff = $cp_2m"
echo "mode_ratio_low = $ratio_low"
echo "mode_ratio_high = $ratio_high"
.endc

.end
