# Drawn section 1 rang in common mode at ff_hot

With section 1 extracted from its first layout, the 2 MHz mode at ff_hot showed a common-mode resonance at 1.48 MHz: every output swung about 32 V per volt of drive at that one frequency of the response sweep, the trimmed centre read -26 % and the bandwidth -99 %, and the startup bench's 2 MHz output common mode settled 34.6 mV from vdd/2 (`make signoff`, section 1 extracted). The schematic gave -2.2 %, -4.5 % and 16.3 mV at worst, and the stability replicas, built from the schematic OTA, gave at least 45.9° for every common-mode loop.

## Cause

The stability bench now builds section 1's replica from OTA I of the extracted pole1, devices and wiring together (`licpoly/drawn.py`). On the first layout that replica gave 7.5° for the stage-1 CM loop and 20.6° for the stage-2 CM loop in the 2 MHz mode at ff_hot, against 47.7° and 67.8° for the same devices without their wiring. Runs of the same deck that kept only some of the wiring (ad hoc, outside the project's benches) found the cause in the coupling between the two loops, not in the capacitance to ground:

| Wiring kept | Stage-1 CM | Stage-2 CM |
|---|---|---|
| none | 47.7° | 67.8° |
| all | 7.5° | 20.6° |
| cmsense1's 76 fF only | 15.0° | 24.4° |
| cmsense1 to vss only | 46.8° | 67.1° |
| cmsense1 to cmsense2 only, 16 fF | 27.3° | 39.1° |
| cmsense1 to stepmid_p only, 9 fF | 35.6° | 53.2° |

The stage-1 sense node cmsense1 ran beside the stage-2 sense node and an output-side node in the resistor and capacitor channels and on the spines, and the sink gates' net cmo2 ran beside outp in every sink row, 96 fF to outp against 19 fF to outn.

## Fix

1. The layout orders each channel so that the CM nets of one loop lie beside a supply, a grounded shield track, a quiet bias or a net of their own loop (`layout/pole1.py`, the track lists and the `-` shields). cmsense1 now couples only to vss, nbias and vcm, and cmo2 couples 16.5 and 28 fF to the two outputs. The replica then gave 30.0° and 56.5°.
2. The stage-1 CMFB diode stack runs at twice the current, 0.4 µA, with its tail doubled, so its pole at cmo1 stays above the loop's crossover with about 120 fF of wiring. Each stack device keeps the loads' 0.5 µm finger and takes two of them: with one 1 µm finger the narrow-width effect mirrored 14 % less current into the loads, the OTA's supply current fell from 46.8 to 40.3 µA and its output common mode moved 15 mV at tt (`make ota`). That effect is why the same change looked wrong in an earlier try. The replica then gave 37.1° and 56.3°.
3. Section 1's stage-1 sense plates grow from 7 µm to 10 µm (the OTA parameter sense_side). The sense resistors and the plates form a lag-lead whose lag grows with the ratio of all the capacitance on cmsense1 to the sense plates, and the wiring had raised that ratio from 1.5 to 1.9. A larger shunt plate, tried at 10, 14 and 20 µm, made the stage-1 loop worse (27.8°, 24.8° and 21.6°). The larger sense plates load the stage-1 outputs, and in every OTA they took section 3's differential margin at ff_cold from 48.6° to 45.7° (`signoff sim` of stability at ff_cold), so sections 2 and 3 keep the 7 µm plates.

With all three, the replica from the extracted OTA gives at least 52.1° for the stage-1 and 58.7° for the stage-2 CM loop of section 1 over the five corners, both modes and codes 0 and 7 (ad hoc runs of the stability deck at each corner, before section 1's Miller plates changed for section_shift). In the clean-clone `.ci/run` of the revision that also holds those plates, with section 1 extracted, the stability bench's worst common-mode margins are 53.9° and 52.4° at ff_hot, in section 2, and at ff_hot the filter gives trimmed centres of -1.96 and -2.25 %, bandwidths of -1.77 and -1.99 %, ratios of 1.994 and 1.996, and an output common mode of 14.9 mV in the 2 MHz mode. The supply current at tt rises to 312.2 and 588.0 µA, within 350 and 600 µA.
