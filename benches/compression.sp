* rampart-lna compression at 1 GHz with the biases settled
.include $ROOT/spice/rampart_lna.spice

* -24 dBm hold, several time constants of R4 C4
.param hold = 3u
.csparam stop = {200n + hold}

* supply, reference and maximum gain
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 100u
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0

* available power in dBm, -40 dBm and then -24 dBm
* The step falls where the tone crosses zero, so the drive stays continuous.
vlevel level 0 pwl(0n -40 200n -40 200.001n -24 {200n + hold} -24)

* 100 ohm differential source with DC blocks
bsp srcp 0 v = sqrt(200e-3 * pow(10, v(level) / 10)) * sin(2 * pi * 1e9 * time)
bsn srcn 0 v = -sqrt(200e-3 * pow(10, v(level) / 10)) * sin(2 * pi * 1e9 * time)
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
save v(level) v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)
tran 20p $&stop 0 20p
linearize v(level) v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)
let level = v(level)
let vsource = v(srcp) - v(srcn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata compression_wave level vsource vin vout
.endc
.end
