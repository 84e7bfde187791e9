* rampart-lna headroom of the cascode and the follower sinks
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

* -24 dBm available from the 100 ohm differential source, 1 GHz
.param vpeak = {sqrt(200e-3 * pow(10, -24 / 10))}
vinp srcp 0 dc 0 sin(0 {vpeak} 1g 0 0 0)
vinn srcn 0 dc 0 sin(0 {vpeak} 1g 0 0 180)
rsp srcp blkp 50
rsn srcn blkn 50
cbp blkp inp 100n
cbn blkn inn 100n

xdut vdd vss inp inn outp outn iref sel0 sel1 sel2 sel3 sel4 rampart_lna
clp outp 0 300f
cln outn 0 300f

* copies of M1 and M2 that read the core's nets
* The extraction renumbers the core's devices, so the saturation voltages
* come from bench copies driven with their terminal voltages.
eg1p g1pcopy 0 xdut.xcore.g1p 0 1
exp xpcopy 0 xdut.xcore.xp 0 1
xm1pcopy xpcopy g1pcopy 0 0 sg13_lv_nmos w=270u l=0.13u ng=135
eg1n g1ncopy 0 xdut.xcore.g1n 0 1
exn xncopy 0 xdut.xcore.xn 0 1
xm1ncopy xncopy g1ncopy 0 0 sg13_lv_nmos w=270u l=0.13u ng=135
eg2 g2copy 0 xdut.vb2 0 1
esp spcopy 0 xdut.sp 0 1
xm2pcopy spcopy g2copy xpcopy 0 sg13_lv_nmos w=150u l=0.13u ng=75
esn sncopy 0 xdut.sn 0 1
xm2ncopy sncopy g2copy xncopy 0 sg13_lv_nmos w=150u l=0.13u ng=75

.control
set num_threads=1
save v(xdut.sp) v(xdut.sn) v(xdut.xcore.xp) v(xdut.xcore.xn)
save @n.xdut.xfollowerp.xm7.nsg13_lv_nmos[vdss] @n.xdut.xfollowern.xm7.nsg13_lv_nmos[vdss] v(outp) v(outn)
save @n.xm1pcopy.nsg13_lv_nmos[vdss] @n.xm1ncopy.nsg13_lv_nmos[vdss] @n.xm2pcopy.nsg13_lv_nmos[vdss] @n.xm2ncopy.nsg13_lv_nmos[vdss]

* cascode node over M1's saturation voltage, worse side
op
let sparep = v(xdut.xcore.xp) - @n.xm1pcopy.nsg13_lv_nmos[vdss]
let sparen = v(xdut.xcore.xn) - @n.xm1ncopy.nsg13_lv_nmos[vdss]
let xspare = min(sparep, sparen)
let vds2 = min(v(xdut.sp) - v(xdut.xcore.xp), v(xdut.sn) - v(xdut.xcore.xn))
echo "x_spare_v = $&xspare"
let vdsat2 = max(@n.xm2pcopy.nsg13_lv_nmos[vdss], @n.xm2ncopy.nsg13_lv_nmos[vdss])
echo "m2_vds_dc_v = $&vds2"
echo "m2_vdsat_v = $&vdsat2"
set m2_vdsat = $&vdsat2

* follower sinks over their saturation voltage, worse side
let sparep7 = v(outp) - @n.xdut.xfollowerp.xm7.nsg13_lv_nmos[vdss]
let sparen7 = v(outn) - @n.xdut.xfollowern.xm7.nsg13_lv_nmos[vdss]
let m7spare = min(sparep7, sparen7)
let outdc = max(v(outp), v(outn))
echo "m7_spare_v = $&m7spare"
echo "out_dc_v = $&outdc"

* M2's drain-source voltage at the trough of the swing, after 8 ns to settle
tran 5p 13n 0 5p
let vds2p = v(xdut.sp) - v(xdut.xcore.xp)
let vds2n = v(xdut.sn) - v(xdut.xcore.xn)
meas tran troughp min vds2p from=8n to=13n
meas tran troughn min vds2n from=8n to=13n
if troughp > -1000 and troughn > -1000
  let trough = min(troughp, troughn)
  let troughspare = trough - $m2_vdsat
  echo "m2_vds_trough_v = $&trough"
  echo "m2_trough_spare_v = $&troughspare"
else
  echo "trough measure failed"
  quit 1
end
.endc
.end
