follower block bench

* supply and the bias block from a 100 uA reference
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
iref vddb iref dc 100u
xbias vddb 0 iref vb1 vb2 vb4 vb5 vbt vcm vbf vbs lna_bias

* taps driven in antiphase through 100 ohm
vsrcp srcp 0 dc 0 ac 0.5 sin(0 0.1 1g)
vsrcn srcn 0 dc 0 ac 0.5 180 sin(0 0.1 1g 0 0 180)
rsrcp srcp inp 100
rsrcn srcn inn 100

* cross-coupled pair as the top level wires it, with its gate routes
xfollowerp vdd 0 inp outp vbf vbs gatep gaten lna_follower
xfollowern vdd 0 inn outn vbf vbs gaten gatep lna_follower
xwgatep gatep 0 cparasitic c=10f
xwgaten gaten 0 cparasitic c=10f

* mixer load
clp outp 0 300f
cln outn 0 300f

.control
set num_threads=1
save all @n.xfollowerp.xm7.nsg13_lv_nmos[vdss] @n.xfollowerp.xm7.nsg13_lv_nmos[ids] @n.xfollowern.xm7.nsg13_lv_nmos[vdss]

* bias point of both sides
op
let idd_ma = -i(vdd) * 1e3 / 2
let vout = v(outp)
let spare_p = v(outp) - @n.xfollowerp.xm7.nsg13_lv_nmos[vdss]
let spare_n = v(outn) - @n.xfollowern.xm7.nsg13_lv_nmos[vdss]
let spare = min(spare_p, spare_n)
let gate = v(gatep)
echo "follower_idd_ma = $&idd_ma"
echo "follower_vout_dc_v = $&vout"
echo "follower_vgate_dc_v = $&gate"
echo "follower_m7_spare_v = $&spare"

* differential gain from the taps, input capacitance of one side
ac dec 20 10meg 3g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let yin = (v(srcp) - v(inp)) / (100 * v(inp))
let cin = imag(yin) / (2 * pi * frequency) * 1e15
meas ac follower_gain_1g_db find gain at=1g
meas ac follower_gain_2g5_db find gain at=2.5g
meas ac follower_cin_ff find cin at=1g

* distortion of a 1 GHz tone, 0.1 V peak at each source, over ten periods
tran 2p 20n 10n
linearize v(outp) v(outn)
let last = length(time) - 2
let vo = v(outp)[0, last] - v(outn)[0, last]
let phase = 2 * pi * 1e9 * (time[0, last] - time[0])
let fund = sqrt(mean(vo * cos(phase))^2 + mean(vo * sin(phase))^2)
let harm = 0
let order = 2
while order <= 5
  let harm = harm + mean(vo * cos(order * phase))^2 + mean(vo * sin(order * phase))^2
  let order = order + 1
end
let thd = sqrt(harm) / fund * 100
let swing = 2 * fund
echo "follower_swing_v = $&swing"
echo "follower_thd_pct = $&thd"
.endc
.end
