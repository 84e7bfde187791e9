# rampart-lna datasheet

rampart-lna is a fully differential, inductorless variable-gain low-noise amplifier for a multi-standard receiver that covers 75 MHz to 2.5 GHz. It is built in IHP SG13G2 on thin-oxide sg13_lv transistors, the PDK's rppd and rhigh resistors and cap_cmim capacitors, and runs from the receiver's single 1.2 V supply. Its noise figure at maximum gain is 5.0 dB or less from 0.3 to 2.5 GHz, and its gain is set in five steps of 6 dB.

Each side has a common-source input M1 with a cascode M2 and a split resistive load. A PMOS M3, whose gate is AC-coupled from the input, reuses most of M1's current, so gm1 + gm3 sets the gain. A common-drain follower M4 feeds the output back to the input through R2 and sets the wideband match, Zin = (1 + gm4 R2) / (gm4 (1 + |Av|)). A five-transistor OTA holds the output common mode at 0.6 V. Each stage output drives a five-tap resistive ladder and an NMOS source follower. The two followers work push-pull, because each current sink is driven from the other side's follower gate.

The block is the subcircuit rampart_lna (spice/rampart_lna.spice), with its pins in the order of the table below. It contains four leaf cells: lna_core (the input stage of both sides with the common-mode loop, drawn), lna_ladder and lna_follower (one of each per side) and lna_bias, which makes every bias voltage from iref.

## Using the block

Drive inp and inn in antiphase from a 100 ohm differential source (50 ohm per side) through coupling capacitors off chip, because the pins sit at the DC level of the feedback follower. The input match does not depend on the gain setting. Load each output with the mixer's input, 300 fF per side, which is the load of every figure below. Feed 100 uA into iref from the receiver's reference.

Select the gain by driving exactly one of sel0 to sel4 to vdd and the others to vss. sel0 gives the maximum gain and each further select 6 dB less. With no select high the output is muted, and with two high the gain lies between the two settings. Neither is a supported code.

The amplifier starts by itself when the supply and iref ramp up together. No enable or trim is needed.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply |
| inp, inn | input | AC-coupled off chip | RF input, 50 ohm per side, 100 ohm differential |
| outp, outn | output | 0.35 to 0.62 V DC | RF output into 300 fF per side |
| iref | input | 100 uA into the pin | bias reference |
| sel0 to sel4 | input | CMOS, one-hot | gain select, sel0 is maximum gain |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Reference current into iref | | 100 | | uA |
| Source impedance, differential | | 100 | | ohm |
| Load on each output | | 300 | | fF |
| Signal band | 75 | | 2500 | MHz |

The figures below are simulated at these corners of process, supply and temperature. Typ is the value at tt, and min and max are taken over the corners.

{{corners}}

## Source of the figures

{{run}}

Each figure carries a tag. An extracted figure is a simulation of the whole amplifier, or of the core alone, with lna_core taken from its layout. A schematic figure comes from a block testbench of the ladder, follower or bias on its schematic. A model figure is the Python model's own, fitted to block simulations at the same corner. A figure that is taken at tt alone shows only its typical value.

## Gain

The gain is v(outp, outn) over v(inp, inn), taken at the pins with the 300 fF loads.

{{gain_table}}

![Gain of every setting against frequency](datasheet_gain.png)

The plot shows the gain of every setting at tt and at {{worst_corner}}, the corner with the least gain at sel0. The shaded band is 75 MHz to 2.5 GHz.

## Noise figure

The noise figure is taken by .noise with both 50 ohm source resistors at 290 K.

{{noise_table}}

![Noise figure against frequency](datasheet_nf.png)

The plot shows the noise figure at sel0 at every corner. The shaded band is 0.3 to 2.5 GHz, where the limit applies.

## Input match

S11 is taken on each side against 50 ohm.

{{match_table}}

![S11 against frequency](datasheet_s11.png)

The plot shows, at every corner, the worse side's S11 over all five settings.

## Linearity

The input P1dB and IIP3 are given as available power from the 100 ohm differential source.

{{linearity_table}}

## Stability, start-up and power

The feedback loop is judged with the inputs open (1 Mohm per side), both differentially and in common mode, because the matched source leaves its loop gain below 1. The start-up time runs from the end of a 1 us ramp of supply, iref and sel0 until the output common mode stays within 20 mV of its final value. The power is taken from a transient at tt.

{{stability_table}}

## Stretch rows

{{stretch}}

## Layout of the core

lna_core is drawn in Magic. Its two sides mirror about a vertical axis, M1 and M3 of the two sides are placed as cross-quads, and the OTA's pair and mirror have a dummy at each end. The capacitors sit in a grid around the devices, with the OTA's in its centre column.

{{layout_table}}

![Layout of lna_core](lna_core_layout.png)

## Crossings

Passives and transistors vary apart, so the short testbenches also run at five crossings of the two, with the same limits.

{{crossing_corners}}

{{crossings_table}}

## Design rules of the input stage

These rows hold the headroom and bias rules of the design review on the extracted core. They are given so that you can see how much margin the input stage keeps.

{{review_table}}

## Open rows

{{open}}
