* rampart_lna top level

.subckt rampart_lna vdd vss inp inn outp outn iref sel0 sel1 sel2 sel3 sel4

* bias from iref
xbias vdd vss iref vb1 vb2 vb4 vb5 vbt vcm vbf vbs lna_bias

* input stage, both sides and the common-mode loop
xcore vdd vss inp inn sp sn vb1 vb2 vb4 vb5 vbt vcm lna_core

* gain ladders, one per side
xladderp vss sp tapp sel0 sel1 sel2 sel3 sel4 lna_ladder
xladdern vss sn tapn sel0 sel1 sel2 sel3 sel4 lna_ladder

* output followers
* Each sink M7 is driven from the other side's follower gate, so the pair
* works push-pull on the differential signal.
xfollowerp vdd vss tapp outp vbf vbs gatep gaten lna_follower
xfollowern vdd vss tapn outn vbf vbs gaten gatep lna_follower

* routes between the blocks
* The stage output runs about 150 um from the core to CL, so it gets more
* than the short tap and output stubs. The cells carry their own wiring.
* The gate crossings run under the followers, across the axis.
xwsp sp vss cparasitic c=15f
xwsn sn vss cparasitic c=15f
xwtapp tapp vss cparasitic c=10f
xwtapn tapn vss cparasitic c=10f
xwoutp outp vss cparasitic c=10f
xwoutn outn vss cparasitic c=10f
xwgatep gatep vss cparasitic c=10f
xwgaten gaten vss cparasitic c=10f

.ends rampart_lna
