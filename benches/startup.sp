* rampart-lna start-up from a supply ramp
.include $ROOT/spice/rampart_lna.spice

* supply, reference and maximum gain ramp up together in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 1u 100u)
vsel0 sel0 0 pwl(0 0 1u {vdd})
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0

* quiet 100 ohm differential source with DC blocks
vinp srcp 0 dc 0
vinn srcn 0 dc 0
rsp srcp blkp 50
rsn srcn blkn 50
cbp blkp inp 100n
cbn blkn inn 100n

xdut vdd vss inp inn outp outn iref sel0 sel1 sel2 sel3 sel4 rampart_lna
clp outp 0 300f
cln outn 0 300f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(xdut.sp) v(xdut.sn)
tran 5n 21u 0 5n
linearize v(outp) v(outn) v(xdut.sp) v(xdut.sn)
let output_cm = (v(outp) + v(outn)) / 2
let stage_cm = (v(xdut.sp) + v(xdut.sn)) / 2
wrdata startup_wave output_cm stage_cm
.endc
.end
