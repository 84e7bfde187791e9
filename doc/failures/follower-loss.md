# Follower loss into the mixer load

With M6 at 120 um (12 fingers) and CF at 28 um square, the follower bench gave -1.67 dB at 1 GHz and -2.37 dB at 2.5 GHz into 300 fF. The well junction of the isolbox alone put 103 fF on out, next to 34 fF from M7's drain. The gate divider lost 0.43 dB to the 61 fF gate load, most of it the gate-drain capacitance of M6.

The bench was also pessimistic by about 0.3 dB at 2.5 GHz. Its vbs had no decoupling, so the Miller current of M7 moved vbs and with it the sink current. In the amplifier lna_bias decouples vbs with 2 pF, and the two sides cancel on it. The bench now has the same 2 pF.

The nwell of the isolbox is now fed from vdd through 60 kohm of rhigh (RW). Above about 20 MHz the nwell follows out, so out sees the well junction in series with the much smaller nwell-substrate junction. M6 is 100 um in 10 fingers, which lowers the gate load to 50 fF, and CF is 40 um square (2.4 pF). A narrower M6 would save more gate load, but at 80 um the source sat at 0.29 V at ss_cold with vbf at 0.918 V.

The bench now gives -0.99 dB at 1 GHz and -1.56 dB at 2.5 GHz at tt, and -1.76 dB at 2.5 GHz at ss_hot. The source sits at 0.35 V at ss_cold in the bench (vbf 0.95 V), and at about 0.32 V with the 0.918 V that lna_bias gives there. The supply current is unchanged.
