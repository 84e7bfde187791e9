* rampart-lna supply power
.include $ROOT/spice/rampart_lna.spice
.param pavail_dbm = -40
.param vpeak = {sqrt(200e-3 * pow(10, pavail_dbm / 10))}

* supply, reference and maximum gain
* iref is drawn from vdd, so the supply current counts the reference too.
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
save v(vdd) i(vdd)
tran 10p 20n 0 10p
let supply = -v(vdd) * i(vdd)
meas tran supply_w avg supply from=10n to=20n
let power_mw = supply_w * 1e3
print power_mw
.endc
.end
