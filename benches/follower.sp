follower block bench

* supply and bias
vdd vdd 0 {vdd}
vbf vbf 0 0.95
ibs 0 vbs dc 50u
xmb vbs vbs 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* Decouple vbs as lna_bias does. Without it the Miller current of M7 moves vbs
* and the bench reads about 0.3 dB low at 2.5 GHz.
cbs vbs 0 2p

* source from a tap and mixer load
vsrc src 0 dc 0 ac 1 sin(0 0.2 1g)
rsrc src in 100
xdut vdd 0 in out vbf vbs lna_follower
cload out 0 300f

.control
set num_threads=1

* bias point
op
let idd_ma = -i(vdd) * 1e3
let vout = v(out)
echo "follower_idd_ma = $&idd_ma"
echo "follower_vout_dc_v = $&vout"
echo "follower_vds7_v = $&vout"

* small-signal gain from the in pin, input capacitance
ac dec 20 10meg 3g
let gain = db(v(out) / v(in))
let yin = (v(src) - v(in)) / (100 * v(in))
let cin = imag(yin) / (2 * pi * frequency) * 1e15
meas ac follower_gain_1g_db find gain at=1g
meas ac follower_gain_2g5_db find gain at=2.5g
meas ac follower_cin_ff find cin at=1g

* distortion of a 1 GHz tone, 0.2 V peak at the source, over ten periods
tran 2p 20n 10n
linearize v(out)
let last = length(time) - 2
let vo = v(out)[0, last]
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
