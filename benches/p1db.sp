* rampart-lna 1 dB compression at 1 GHz
.include $ROOT/spice/rampart_lna.spice

* supply, reference and maximum gain
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 100u
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0

* available power in dBm, one level every 20 ns
* Levels change where the tone crosses zero, so the drive stays continuous.
vlevel level 0 pwl(
+ 0n -40 20n -40 20.001n -35 40n -35 40.001n -30 60n -30 60.001n -28 80n -28 80.001n -27
+ 100n -27 100.001n -26 120n -26 120.001n -25 140n -25 140.001n -24 160n -24
+ 160.001n -23 180n -23 180.001n -22 200n -22 200.001n -21 220n -21 220.001n -20
+ 240n -20 240.001n -19 260n -19 260.001n -18 280n -18 280.001n -17 300n -17
+ 300.001n -16 320n -16 320.001n -15 340n -15 340.001n -14 360n -14 360.001n -13
+ 380n -13 380.001n -12 400n -12 400.001n -11 420n -11 420.001n -10 440n -10 440.001n -9
+ 460n -9 460.001n -8 480n -8 480.001n -7 500n -7 500.001n -6 520n -6 520.001n -5
+ 540n -5 540.001n -4 560n -4)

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
tran 20p 560n 0 20p
linearize v(level) v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)
let level = v(level)
let vsource = v(srcp) - v(srcn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata p1db_wave level vsource vin vout
.endc
.end
