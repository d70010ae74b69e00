# Via enclosure on the narrow bank switches

After the bank switches were narrowed, the kit's DRC reported 16 Metal2 end-cap enclosure errors (M2.c1) on the Via1 of the two narrowest switches in every bank. Their source and drain columns are centred 2.5 nm off the 5 nm drawing grid, so the via square and the Metal2 stub were each snapped to the grid separately and rounded in opposite directions, which left 45 nm of end cap against 50 nm. The stub drawer now snaps the terminal point first, so the via and its stub share one centre, and DRC is clean.
