# Common-mode loop phase margin

The first common-mode OTA was a plain five-transistor stage with an undegenerated pair. The loop, broken at the ota net at tt, had 35 dB of gain and crossed at 2.5 MHz with 38 degrees of margin. The pair's transconductance over the 8 pF compensation set a crossing close to the 5 MHz pole of R3 with C3.

Each pair source now has a 59 kohm rhigh resistor to the tail, which lowers the pair's transconductance by about four and costs 0.06 V of headroom. The same run gives 31 dB, a crossing at 0.70 MHz and 72 degrees (63 degrees at ff_cold).
