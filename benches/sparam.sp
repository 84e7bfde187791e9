* rampart-lna stability of the differential two-port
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

* four 50 ohm ports through DC blocks: inp, inn, outp, outn
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
cbp port1 inp 100n
cbn port2 inn 100n
cbo port3 outp 100n
cbq port4 outn 100n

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
  sp dec 20 10meg 10g
  wrdata sparam_sel$k S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  destroy all
end
.endc
.end
