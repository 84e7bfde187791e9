* rampart-lna gain and input match over every setting
.include $ROOT/spice/rampart_lna.spice
.csparam vsup = {vdd}

* supply, reference and gain select
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 100u
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0

* pins driven in antiphase through 50 ohm and DC blocks
vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac 0.5 180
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
foreach k 0 1 2 3 4
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel4 dc = 0
  alter vsel$k dc = $&vsup
  ac dec 40 50meg 4g
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let zp = v(inp) / (-i(vinp))
  let zn = v(inn) / (-i(vinn))
  wrdata ac_sel$k gain zp zn
end
.endc
.end
