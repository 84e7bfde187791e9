* rampart-lna 1 GHz gain in transient
.include $ROOT/spice/rampart_lna.spice
.param pavail_dbm = -40
.param vpeak = {sqrt(200e-3 * pow(10, pavail_dbm / 10))}

* supply, reference and maximum gain
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 100u
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0

* 100 ohm differential source with DC blocks
vinp srcp 0 dc 0 sin(0 {vpeak} 1g 0 0 0)
vinn srcn 0 dc 0 sin(0 {vpeak} 1g 0 0 180)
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
save v(inp) v(inn) v(outp) v(outn)
tran 10p 20n 0 10p
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tran_wave vin vout
.endc
.end
