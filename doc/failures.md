# Design failures

Each entry says what failed, why, and what fixed it. Figures come from schematic
simulations at the corner named.

## Bias mirror ratios off by 10 %
A 4/2 NMOS mirrored from a 10/2 diode gave 3.59 uA in place of 4 uA at tt, and
17 % low at ss. The narrow-width effect below W = 8 um shifts the threshold. Every
tail-type device is now L = 4 with W of 8 um or more, and the error is under 2 %.

## CMFB without headroom at ss, 1.62 V
With pfet_01v8 for the CMFB diode and the steered sources, vst fell to about
0.35 V at ss, -40 C, 1.62 V, which left the CMFB sense pairs no drain-source
voltage. Both are pfet_01v8_lvt now.

## PMOS cascode gate near 0 V at ss
With pfet_01v8 cascodes, vcp had to sit near 0 V at ss, -40 C, 1.62 V. The
PMOS cascodes are pfet_01v8_lvt now.

## Cascode in the vcn branch out of saturation at ff
The cascode of the vcn reference branch kept only 13 mV of margin at ff, 85 C,
1.98 V. It was removed.

## Output common mode 11 to 19 mV below vcm
The lvt steered sources have a low output resistance and sit at a lower
drain-source voltage than the CMFB diode, so they carried less current than the
diode and pulled the common mode low (-11 mV at tt, -19 mV at ss). A longer
steered device gained little and cost 5 degrees of CMFB phase margin. The diode
is 4 % narrower than the steered sources instead.

## gmq output common mode 16 to 26 mV below vcm
gmq scales every width by 1.414. Its 3/8 sinks became 4.24/8 and carried 4.4 %
more current through the narrow-width effect. The sinks are 6/16 now in both
transconductors, and the error is 1.3 %.

## Netlisting from outside the schematic folder
xschem reported "ota IS MISSING" when gm.sch was netlisted from the project root,
because the cell symbols are found relative to the working folder. The Makefile
netlists from inside xschem/.
