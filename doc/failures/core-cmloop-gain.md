# Common-mode loop gain

The common-mode loop, broken at the ota net, has 31.8 dB of gain at tt against the 20 dB aim of DR9. Its crossing is 0.23 MHz with 55 degrees of margin with the inputs open.

Tripling RSA and RSB to 177 kohm lowered the gain to 27.3 dB only, because the degeneration also raises the output resistance of MB. The slower loop then took 9.2 us to settle at ss_cold on the startup bench (3.8 us before), against the 10 us limit.

Raising the OTA tail to 8 uA (MT at 4 um) gave 28.7 dB at ss_cold, but the 59 kohm source resistors left the tail node at 31 to 78 mV, so MT ran in triode over the corners.

Both changes were withdrawn, so the loop is as before. A lower OTA output resistance is needed to reach 20 dB without slowing the start-up.
