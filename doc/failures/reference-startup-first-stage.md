# Reference dips under its final value after a VIN ramp

## What was seen
In the first start-up run of the two-stage reference (VIN from zero to 0.5 V over 40 us, ss, 0 C, low MIM corner, VREF's 0.66 pF MIM to VIN, no capacitor on V1), VREF fell 23 mV under its final value after the ramp and was still 4 mV under it 1 ms later. At tt it dipped 7 mV. A reference that reads low makes the loop skip while VOUT is still rising.

## Cause
VREF rises with VIN through its MIM and then comes down onto its value, but MN2, which holds it up, takes its gate from V1. V1 had only the gates of MN2 and the first-stage diodes on it, and MN1 charges it with about 20 pA at ss_cold. V1 was still at 86 mV at the end of the ramp, so MN2 was off and the diode MD2 pulled VREF down until V1 caught up.

## Fix
V1 gets a MIM of its own to VIN, as VREF does, so that both stages come down from above. After the first stage was doubled (MN1 W 8, two strings of MD1) the V1 node carries about 0.18 pF besides that MIM, and the size of that MIM was set with benches/reference.sp at ss_cold with the low MIM corner:

| C1 | lowest VREF less final after the ramp | VREF less final 1 ms after the ramp |
|---|---|---|
| W 12 L 12 (0.30 pF) | -5.1 mV | -2.4 mV |
| W 14 L 14 (0.40 pF) | -0.3 mV | -0.3 mV |
| W 16 L 16 (0.52 pF) | 0 | +2.2 mV |
| W 18 L 18 (0.66 pF) | 0 | +4.9 mV |

W 16 was kept. It also came down from above in six mismatch samples at that corner. A larger one only slows the last millivolts at ss_cold.
