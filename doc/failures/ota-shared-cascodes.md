# Shared cascodes in the 2 MHz mode

The cascodes of the input pair were shared by both pair halves, so their current doubled in the 2 MHz mode and their gate-source voltage grew, which lowered the pair's drain. At ff_hot in the 2 MHz mode the pair kept 32 mV of VDS above its saturation voltage, against 76 mV at tt in the 1 MHz mode, so the constant-density scaling did not hold for these devices.

Each pair half now has its own cascode, so every cascode carries one half's current in both modes. The ota_block bench prints the pair's margin (VDS less the model's saturation voltage) for half A in the 1 MHz mode and the smaller of both halves in the 2 MHz mode. The two modes now agree within 0.3 mV at every sign-off corner, with the least margin, 54.5 mV, at ss_hot (`make ota` at each corner, schematic).
