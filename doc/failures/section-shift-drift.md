# Section 1 alone drifts out of the trim window

The locked row section_shift trims the drawn section 1 alone and holds its complex-pole centre within 5 % at each corner. The extracted section gives -7.75 % at ss_hot and +6.22 % at ff_cold (`make signoff`, section 1 extracted), where the trim search has already reached code 0 and code 7.

Section 1 carries the largest sum of conductances at its virtual grounds, 120 µS with the 12.5 kΩ input resistor, so its integrators have the largest error ΣG/(C·ωu), about 0.25 at tt. The input pair works in weak inversion at a nearly constant tail current, so its gm and the OTA's unity-gain frequency fall as 1/T, and at one code the section's centre moves 6 to 9 points between -40 and 85 °C, on top of the resistors' 2 points. The trim grid is fitted to the whole filter, whose centre errors stay within 2.3 % on the schematic, so the section alone needs codes beyond both ends at the process corners.

This is not fixed yet. A faster section-1 OTA (a smaller Miller capacitor, which its 80° to 96° differential margins allow) or a tail current that rises with temperature would shrink the drift, and the section's trim range would then follow from the section bench's search at ss and ff.
