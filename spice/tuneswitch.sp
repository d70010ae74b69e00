* Tuning charge and reset switches

.subckt tuneswitch icopy vc integrate discharge vdd vss

* Invert integrate for the dump switch
xinvn integrateb integrate vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp integrateb integrate vdd vdd sg13_lv_pmos w=1u l=0.13u

* Steer the copy onto the bank
* A minimum switch injects about 0.3 fC into the bank on opening, 0.04% of
* the charge, and the same on every trial.
xcharge icopy integrate vc vss sg13_lv_nmos w=1u l=0.13u

* Steer the copy into the dump
* The dump diode holds the copy's drain near the bank's final voltage, so the
* copy's current does not step when it is steered.
xdump icopy integrateb dump vss sg13_lv_nmos w=1u l=0.13u
xdumpload dump dump vss vss sg13_lv_nmos w=1u l=4u

* Discharge the bank
xreset vc discharge vss vss sg13_lv_nmos w=2u l=0.13u

.ends tuneswitch
