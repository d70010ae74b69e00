# Repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `ota.sp`, `capbank.sp`, `bias.sp`, `modebias.sp`, the sections `pole1.sp` to `pole3.sp` and the top `licpoly.sp`, and the tuning loop's `tunedivider.sp`, `tunecurrent.sp`, `tuneswitch.sp`, `tunecomparator.sp` and its top `tune.sp` |
| `rtl/` | the tuning loop's logic `tune.sv`, its d_cosim wrapper `tune_cosim.sv` and its self-checking testbench `tune_tb.sv` |
| `benches/` | ngspice decks and the scripts of the command benches |
| `licpoly/` | raw-file reader, measurements, trim search, response sweep, the section bench's steps, the filter model and its block readers, the tuning loop's runs (`tuning.py`) and its logic's build and leakage (`logic.py`), and the datasheet generator |
| `layout/` | `pole.py`, which draws each of the three sections, and `plot_pole.py`, which draws their pictures |
| `signoff/` | `licpoly.toml`, `pole1.toml`, the locked `licpoly.limits.toml` and `pole1.limits.toml`, and `pending` |
| `tests/` | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the user documents, the review table, the notes on design failures and the layout picture |

Everything under `build/` is made by the make targets and is not committed (the GDS, the run folders, the extracted netlists and the logs).
