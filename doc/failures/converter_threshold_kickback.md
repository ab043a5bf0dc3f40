# Second decision shifted by comparator kickback at ss_cold

## Failure

The converter_steps bench converts eight DC inputs either side of the second decision's thresholds. In the first whole sign-off run (`signoff run signoff/mikrosar.toml`, schematic, comparator input pair 12 um / 1 um) it gave 4.57 LSB at ss_cold against its 1 LSB row. The input of +0.222 V gave code 768 where its neighbours 8 mV away gave 753 and 771, and -0.222 V gave 255 in the same way. At ss_hot the figure was 0.07 LSB and at ff_cold 0.87 LSB. The dac_settling bench had shown every bit step within 0.01 LSB after 6 ns at all four corners, so the plates themselves were settled.

## Cause

A hand run of the same deck on the schematic at ss_cold, saving the top plates and the comparator's nodes, showed the top-plate difference at -8.8 mV just before the second decision, which should have given a low decision. As the first-stage tail turned on, both top plates fell, the negative one by 30 mV and the positive one by 18 mV, and within 250 ps the difference seen by the comparator was +3.8 mV. The comparator then decided high.

The fall comes from the input pair. During reset its sources sit near 0.45 V and its gates draw little charge. When the tail turns on, the sources drop by about 0.3 V, the channels form, and the charge they need is drawn from the gates, which are the floating top plates. At 12 um2 of gate that is about 30 fC a side, estimated by hand from a 25 mV fall on 1.2 pF in that run. The charge is nearly equal on both sides, but the two plates do not present equal capacitance for the first nanosecond. After the first decision the largest capacitor of the higher side is held at ground by its driver's nMOS, while every plate of the other side is held at vref by a driver pMOS with only 0.5 V of gate drive, which at ss_cold runs below threshold. That side's bottom plates follow the kick for a while, so its top plate falls further, and the difference turns into a differential error of about 12 mV.

## Fix

The kick was cut at both ends: a smaller input pair draws less charge, and a wider driver pMOS holds the plates at vref harder. The trials at ss_cold are in the table below, all on the schematic. The first line is the sign-off run, the second a `signoff sim` run, and the others hand runs of the same deck with the same cells apart from the change named, and the delay is from `signoff sim` of comparator_delay at ss_hot.

| Input pair | Driver pMOS a finger | converter_steps at ss_cold (LSB) | Delay at ss_hot (ns) |
|---|---|---|---|
| 12 um / 1 um | 2 um | 4.57 | 1.87 |
| 4 um / 1 um | 2 um | 0.34 | 2.95 |
| 8 um / 0.5 um | 2 um | 1.55 | 1.76 |
| 6 um / 0.75 um | 2 um | 2.31 | 2.09 |
| 8 um / 0.5 um | 4 um | 0.29 | 1.76 |

A narrow pair draws less charge because its sources fall less when the tail turns on, but it is slow at 0.5 V common mode. The last line was kept. In the whole sign-off run named in the README (schematic), the offset sigma with the 8 um / 0.5 um pair lies between 3.3 and 3.9 mV, inside the 5 mV row, and the gain error at ss_cold is 7.6 to 7.7 % over its five samples, against 10.8 % from the converter bench at ss_cold with the 12 um / 1 um pair (schematic). The figures at every corner are in the README.
