# Wiring capacitance of the drawn core

The first layout of lna_core used the kit generator's contacts on every finger, with each drain and source contacted over its full width, a via1 stub on each strip and gate contacts on both ends of each finger. `signoff extract signoff/lna_core.toml lna_core` then gave 200 fF on each x and 50.5 fF on each sp, against allowances of 40 fF and 30 fF. Most of it was coupling between neighbouring drain and source strips, about 0.6 fF per finger gap: 85 fF from M1's 135 fingers to vss, 46 fF from M3's to vdd and 30 fF from M2's between sp and x. The core bench on that extraction read 17.39 dB of gain at 2.5 GHz, an S11 of -11.81 dB and 647 fF at each input at tt, against 18.51 dB, -15.70 dB and 431 fF on the schematic without wire loads.

Two changes to M1, M2 and M3 bring this down. Their drains and sources are contacted over 60% of each finger, with the drain and source vias on opposite halves of the finger, so that the via1 stubs of neighbouring strips no longer run side by side. Each finger has a gate contact on one end only, and the drains take the half of the finger away from it. The same extraction now gives 91 fF on each x and 29.1 fF on each sp (2.7 fF of it to g4, in parallel with C4). The core bench reads:

| Corner | Gain at 2.5 GHz | Worst S11 | Input capacitance |
|---|---|---|---|
| tt | 17.71 dB | -13.08 dB | 565 fF |
| ss_cold | 18.28 dB | -15.51 dB | 442 fF |
| ss_hot | 16.55 dB | -9.62 dB | 710 fF |
| ff_cold | 18.29 dB | -15.07 dB | 451 fF |

Two figures stay open. The x nodes carry 2.3 times their allowance, nearly all of it inside M1 and M3. The input capacitance rises by about 160 fF, mostly from the bottom plates of the 30 um MIM units (10.4 fF each to the substrate, nine on the gates of each side) and from the gate contacts of the 135 and 75 fingers. At ss_hot the extracted core reads 710 fF per input against the 700 fF limit of dr11_pin_capacitance (548 fF on the schematic). Fewer and wider fingers would cut both figures further, but they change the schematic's devices.
