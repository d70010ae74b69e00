# Bank switches exceed the virtual-ground parasitic budget

The plan allows 0.15 pF per side at each virtual ground for the input pair, the bank switches and wiring. With every switch sized on its own to Ron·C·ω of 0.02 at ss with only 1.08 V on its gate, each bank put 56 to 105 fF there in section 1 and 141 to 266 fF in section 2 in the 1 MHz mode, from code 0 to code 7 (capbank block bench with each section's own bank, schematic, ss_cold).

The switches now share one loss budget: the whole bank's Ron·C·ω stays at or below 0.02 at the top of each mode's passband. Half A's trim switches, which set the 2 MHz mode's loss, are held at about half their single-switch width, and half B's switches and the mode switch at about 0.95 of it. The worst whole-bank loss is then 0.0199 in the 1 MHz mode (ss_hot) and 0.0188 in the 2 MHz mode (ss_cold), and the worst parasitic falls from 266 to 213 fF in the 1 MHz mode and from 111 to 65 fF in the 2 MHz mode. The plan's hope of halving it is not met, because the mode switch carries half the bank in the 1 MHz mode and dominates both the loss and the parasitic. The drawn section adds 117 to 147 fF of wiring at each virtual ground. Because the parasitic acts through the OTA's finite gain, its effect on the response is a few tenths of a percent, and the trim grid absorbs it.
