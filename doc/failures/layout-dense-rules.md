# Kit rules met while drawing the sections dense

Four of the kit's DRC rules failed on the way from section 1's first layout to the dense script that draws all three sections (`make layout-check`).

| Rule | Where | Cause | Fix |
|---|---|---|---|
| Slt.c.M5, Metal5 wider than 30 µm without a slit | section 2's plate rows | one Metal5 sheet under a whole row of plates left a bare field above the 11 µm units, beside the 41 µm main plates | the plates share their bottom plate through a strip or a sheet that is never more than 30 µm wide outside the MIM |
| TM1.b, TopMetal1 spacing 1.64 µm | section 3's 7.71 µm units | the PCell insets its top plate by 0.075 to 0.5 µm, depending on the side, so plates that abutted on their Metal5 margins came 1.35 µm apart | plates stand 0.45 µm apart |
| TM1.b, and an LVS mismatch | the first bank field | a stub that started 0.2 µm inside the MIM ended 0.04 µm short of a top plate inset by 0.44 µm, so DRC saw the gap and LVS an open plate | stubs start 1 µm inside the MIM edge |
| M4.d, Metal4 area 0.144 µm² | the OTA, once the input pair joined the cascode row | the casp and casn nets, left in one channel, kept a spine 0.4 µm long | a listed net that stays in one channel gets no spine |
