# Bench values vanished between analyses

The first response sweep wrote every code's results to one file name, and the first startup bench never updated its worst case. In ngspice's control language a vector made by `let` belongs to the current plot, and each analysis starts a new plot, so a vector made before an `ac` or `tran` is no longer found after it and expands to nothing.

The fix keeps values that must outlive an analysis in `set` variables (the supply level, the file names, the worst start and the wanted tone's rms), and each file name is made before its analysis runs.
