* rampart-lna two-tone intercept near 1 GHz
.include $ROOT/spice/rampart_lna.spice
.param tone_dbm = -30
.param vtone = {sqrt(200e-3 * pow(10, tone_dbm / 10))}

* supply, reference and maximum gain
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 100u
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0

* two tones 20 MHz apart from the 100 ohm differential source
vinp1 srcp tonep dc 0 sin(0 {vtone} 0.99g 0 0 0)
vinp2 tonep 0 dc 0 sin(0 {vtone} 1.01g 0 0 0)
vinn1 srcn tonen dc 0 sin(0 {vtone} 0.99g 0 0 180)
vinn2 tonen 0 dc 0 sin(0 {vtone} 1.01g 0 0 180)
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
save v(srcp) v(srcn) v(outp) v(outn)
tran 10p 120n 0 10p
linearize v(srcp) v(srcn) v(outp) v(outn)
let vsource = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata iip3_wave vsource vout
.endc
.end
