# Wiring capacitance of the drawn core

The first layout of lna_core used the kit generator's contacts on every finger, with each drain and source contacted over its full width and a via1 stub on each strip. `signoff extract signoff/lna_core.toml lna_core` then gave 200 fF on each x and 50.5 fF on each sp, against allowances of 40 fF and 30 fF. Most of it was coupling between neighbouring drain and source strips: about 0.6 fF per finger gap, so 85 fF from M1's 135 fingers to vss, 46 fF from M3's to vdd and 30 fF from M2's between sp and x. The core bench on that extraction read 17.39 dB of gain at 2.5 GHz, an S11 of -11.81 dB and 647 fF at each input at tt, against 18.51 dB, -15.70 dB and 431 fF on the schematic without wire loads.

M1, M2 and M3 are now contacted over 60% of each finger, and their drain and source vias sit on opposite halves of the finger, so that the via1 stubs of neighbouring strips no longer run side by side. The same extraction gives 97 fF on each x and 30.7 fF on each sp (2.6 fF of it to g4, in parallel with C4). The core bench at tt reads 17.62 dB, -12.14 dB and 633 fF.

Two figures stay open. The x nodes carry 2.4 times their allowance, nearly all of it inside M1 and M3. The input capacitance rises by about 230 fF, from the 30 um MIM units' bottom plates (10.4 fF each to the substrate, nine on the gates of each side) and from the gate contacts of the 135 and 75 fingers. At ss_hot the extracted core reads 779 fF per input against the 700 fF limit of dr11_pin_capacitance (548 fF on the schematic) and an S11 of -9.00 dB. A gate contact on one end of each finger only would remove about 37 fF per input. Fewer and wider fingers would cut both figures further, but they change the schematic's devices.
