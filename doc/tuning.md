# RC tuning loop

The tuning loop picks the filter's trim word on the chip, referenced to the 32 MHz crystal clock, so that a die needs no trim search on a tester. It measures the RC product of a replica of section 1's rppd and capacitor bank against 32 clock periods, and a 3-bit successive-approximation register (SAR) steps the replica's trim pins from the most significant bit down. The code it ends on drives the filter's trim0 to trim2. The loop then powers its analog part down, stops its clock and holds the code.

## Principle

A current Iref = Vref/Rrep, set by forcing Vref across the replica resistor Rrep, charges the replica bank Crep from 0 V for exactly 32 periods, T = 1 µs. A clocked comparator then compares the bank voltage Vc(T) = Vref·T/(Rrep·Crep) with a threshold a·Vref taken from the same rppd string as Vref. The decision

  Vc(T) > a·Vref, that is Rrep·Crep < T/a,

depends on neither Vref nor the supply, only on the replica's RC against the crystal. Rrep is rppd of the filter's 1 µm width and Crep is a capbank with section 1's unit plates and switches, so Rrep·Crep tracks the filter's RIF·C over process and temperature.

The SAR keeps a bit while Vc > a·Vref, so on its own it would end on the floor of the code that the die needs. The replica bank therefore carries half a trim step less capacitance than a filter bank at the same code (cbase less cstep/2), which turns the floor into rounding. The threshold ratio a is set so that the loop's 2/3 and 3/4 edges lie half a step on either side of the filter's need at tt in the 1 MHz mode, 2.605 pF of bank, which the trim search measured as 2.94 codes of the first 0.157 pF step and which is 2.80 codes of the present 0.165 pF step.

The loop runs at every receiver enable, so the code it holds is chosen at the temperature that the filter then works at.

## Blocks

| Block | File | Contents |
|---|---|---|
| Reference divider | `spice/tunedivider.sp` | rppd string of 62.5 kΩ units from vdd, vref near vdd/4 and the threshold tap above it, 1.2 µA, a PMOS power-down switch on the top |
| V-to-I converter | `spice/tunecurrent.sp` | PMOS-input amplifier forcing vref across Rrep (370 kΩ of rppd) through a source-degenerated PMOS, and an equal copy that charges the bank; a 3.75 pF capacitor on the mirror gate sets the loop's dominant pole |
| Charge and reset switches | `spice/tuneswitch.sp` | the copy's current steered onto the bank while integrate is high and into a dump diode otherwise, and an NMOS that discharges the bank |
| Comparator | `spice/tunecomparator.sp` | three resistor-loaded PMOS preamplifier stages, each with its output offset stored on the capacitors behind it during discharge, a flipped StrongARM latch and a NAND latch that holds the decision |
| Replica bank | `spice/capbank.sp` | section 1's bank in the 1 MHz mode, half a step smaller, its trim pins from the SAR |
| Top | `spice/tune.sp` | the analog blocks, the power-down of the bias diode, with the logic's nets as ports |
| Sequencer and SAR | `rtl/tune.sv` | reset synchroniser, settle, discharge, integrate and strobe phases, the SAR, done, and two kit clock gates (sg13g2_slgcp_1) |

The loop's bias comes from the filter's bias block, whose leg `itune` sinks 1 µA from the loop. The loop draws that current from its own supply and switches it off with the rest of its analog part, so the filter's supply current is unchanged.

```
          ┌──────────── rtl/tune.sv ────────────┐
 clk ────►│ sync ─► SAR, phases ─► clock gates  │──► code[2:0] ─► trim0..2 of the filter
 rst_n ──►│                                     │──► done
          └──┬──────┬──────────┬──────────┬─────┘
      enable │ discharge   integrate    strobe        ▲ decision
             ▼      ▼          ▼          ▼           │
  itune ◄─ bias ─► V-to-I ─► switches ─► Crep (vc) ─► comparator ◄─ a·Vref ◄─ divider
  (filter's bias)   ▲ Vref ◄────────────────────────────────────────────────┘
```

## Operation

After rst_n rises, the logic releases its reset through two flip-flops on clk, raises enable and holds discharge high for a settle phase of 96 cycles (3 µs), in which the V-to-I converter settles within 0.1 %. Each bit then takes three phases:

| Phase | Cycles | Time | What happens |
|---|---|---|---|
| discharge | 16 | 0.5 µs | the trial bit is set, the bank is held at 0 V and the comparator stores its offset |
| integrate | 32 | 1 µs | the copy's current charges the bank |
| strobe | 1 | 31.25 ns | the comparator latches, and the logic samples the decision on the next edge |

After bit 0, done rises, enable falls, the core clock gate closes and the code is held. The logic is clocked neither in reset nor after done. You must hold clk static while rst_n is low, because even a closed clock gate draws about 0.6 µA on its own clock pin. A new rising edge of rst_n starts a new run.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz from the crystal oscillator, CMOS levels, static while rst_n is low |
| rst_n | input | asynchronous reset, active low; a rising edge starts a run |
| code[2:0] | output | the chosen trim word, held after done; wire it to trim0 to trim2 |
| done | output | high once the code is chosen |
| itune | bias | wire it to the filter's itune pin |
| vdd, vss | supply | 1.2 V nominal, shared with the filter |

## Benches

| Bench | Kind | What it measures |
|---|---|---|
| tune | command, `benches/tune.py`, every corner | the whole loop on transistors with the logic in ngspice's d_cosim (Icarus): the code, the time from rst_n's release to done, the loop's supply current while tuning and after done, then the filter's centre in both modes at the loop's code |
| tune_boundary | command, `benches/tune_boundary.py`, tt | the clock stepped in 0.1 % steps across each of the seven code transitions, and the largest shift of a transition from its ideal, in percent of RC |
| tune_logic | command, `benches/tune_logic.py`, no corners | the self-checking SystemVerilog bench `rtl/tune_tb.sv` in Icarus around a behavioural replica and comparator, every RC need from 0.78 to 1.24 of nominal in 0.5 % steps, and a reset test that fails on any unknown output |
| tunecomparator_block | deck, `benches/tunecomparator_block.sp` | the comparator alone: decision threshold, current, delay and kickback |

In the tune bench the clock comes from a 32 MHz square wave with 0.5 ns edges through 50 Ω, and rst_n through 1 kΩ. The logic's inputs reach d_cosim through bridges with one threshold at vdd/2, because two thresholds pass an unknown state between them and Verilog counts 0 to x and x to 1 as two rising edges. Every logic output that drives the analog part passes a kit sg13g2_buf_1, simulated from its transistor netlist on the loop's supply. The logic in d_cosim draws no supply current, so the idle figure adds the leakage of rtl/tune.sv synthesised by Yosys to the kit's cells, summed from the slow, hot Liberty (1.08 V, 125 °C), which is no simulation.

The ideal transition between codes k - 1 and k lies where the filter's need, which scales with the integration time, equals k - 0.5: at the clock 32 MHz · C(2.80)/C(k - 0.5), with C(n) = 2.143 pF + n · 0.165 pF, section 1's bank. The need of 2.80 codes is the capacitance, 2.605 pF, that the trim search measured at tt as 2.94 codes of the first, 0.157 pF step, for which the loop was calibrated.

`make rtl-test` runs the logic bench on its own. `signoff sim signoff/licpoly.toml tune --corner tt` runs the tune bench at one corner.

## Results

The figures come from the clean-clone `.ci/run` of commit 0bae292, in which the tune bench measures the filter at the loop's code with all three sections extracted, and the search code is the response bench's from the same run.

| Corner | Search code | Loop code | Centre, 1 MHz mode | Centre, 2 MHz mode | Active current | Idle, analog | Idle, total |
|---|---|---|---|---|---|---|---|
| tt | 3 | 3 | -0.78 % | -1.76 % | 9.7 µA | 2.7 nA | 78.3 nA |
| ss_cold | 0 | 0 | +1.86 % | +1.61 % | 8.2 µA | 0.4 nA | 76.0 nA |
| ss_hot | 0 | 0 | +1.66 % | +0.83 % | 8.8 µA | 2.8 nA | 78.3 nA |
| ff_cold | 6 | 7 | -2.15 % | -3.67 % | 11.3 µA | 6.7 nA | 82.2 nA |
| ff_hot | 6 | 7 | -2.15 % | -4.08 % | 11.8 µA | 83.4 nA | 159.0 nA |

Done comes 7.68 µs after the release of rst_n at every corner. The idle total adds the logic's 75.6 nA of leakage, summed from the slow, hot Liberty over the 94 cells that Yosys maps rtl/tune.sv to, at every corner. At ff_hot the idle current misses its 100 nA, and the row stands in `signoff/pending`.

At ff_cold and ff_hot the loop ends one code above the trim search. The loop's calibration holds the need of 2.605 pF of bank at tt that the filter had with section 1 drawn alone, and the filter with all three sections drawn centres with a little less bank at the fast corners, where the search's code 6 lies nearer. The centre at the loop's code still stays within 4.1 %.

The boundary bench at tt found these edges:

| Transition | Ideal clock | Found | Shift |
|---|---|---|---|
| 0/1 | 37.4568 MHz | 37.4006 MHz | +0.15 % |
| 1/2 | 34.8714 MHz | 34.8539 MHz | +0.05 % |
| 2/3 | 32.6198 MHz | 32.6035 MHz | +0.05 % |
| 3/4 | 30.6414 MHz | 30.6261 MHz | +0.05 % |
| 4/5 | 28.8893 MHz | 28.9326 MHz | -0.15 % |
| 5/6 | 27.3267 MHz | 27.3950 MHz | -0.25 % |
| 6/7 | 25.9244 MHz | 25.9892 MHz | -0.25 % |

A found edge lies halfway between the two 0.1 % steps that straddle it, so each shift is known to 0.05 %. The comparator's preamplifiers lag the ramp by about 13 ns, which moves its threshold by about 3.4 mV (1.1 % of RC) at the strobe, and the divider's ratio of 1.0060 absorbs that at tt. The comparator's block bench moves that lag by +0.14 and -0.38 mV at ss_cold and ff_hot. On the mid-code die (typical corner, worst-case resistors) at -40 °C and 1.32 V the loop ends one code above the nearest and the filter's centre falls more than 5 % low in both modes, so the rows tune_centre_1m and tune_centre_2m fail there. No bench runs the loop on that die yet, and [the note on the mid-code die](failures/tune-midcode-cold.md) gives the run that showed the case and what is known of its cause. The boundary bench has not yet run over mismatch samples or on that die, and the logic has not yet been through the OpenROAD flow. These items stand in `signoff/pending`.

The logic bench reports no failures on the clean design and 183 with the planted fault `tests/faults/tune_bit_decision.patch`, which keeps a bit when the decision is 0. The clean-clone run of commit 0bae292 caught that fault through the row tune_logic.
