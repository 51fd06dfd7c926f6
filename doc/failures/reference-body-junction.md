# Reference falls at 70 C through the forward-biased junctions of MD2

## What was seen
MD2, the second-stage diode, has its body on its gate (VREF), so its source junction is forward-biased by VREF. To cut its mismatch it was first built as five W 5 L 1 devices in series in one p-well. VREF then fell from 302.3 mV at 27 C to 287.1 mV at 70 C at tt, and read 290.6 mV at ff, 70 C, VIN 0.6 V, where the supply current was 7.9 nA against 6.1 nA with a single W 1 L 1 device (operating point, first-cut sizes with natives W 2 L 8).

## Cause
Every inner node of the series string is a junction forward-biased by VREF less that node, so the string had 13 um2 of junction forward-biased by up to VREF, against 0.29 um2 for a single W 1 device. At 70 C that junction current is a large part of the diode's current and pulls VREF down. The final cell shows the same sensitivity: with MD2's source area raised from 0.58 to 2.32 um2 (and its perimeter to match), VREF at ff, 70 C, VIN 0.6 V moves from 305.5 to 296.0 mV.

## Fix
MD2 is one W 2 L 2 device, which keeps its forward-biased junction at the source alone, with 0.58 um2 of area. VREF then moves by 4.6 mV from 27 to 70 C at tt. The mismatch that the string was meant to remove is held by the larger first stage instead (sigma 0.96 mV over 30 samples). The drawn source of MD2 must stay as small as the layout rules allow, and the extracted VREF at ff_hot must be checked, because each added square micron of source lowers it by about 5 mV there.
