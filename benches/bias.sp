lna_bias block bench

* supply and reference
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iiref vdd iref dc 100u
xdut vdd 0 iref vb1 vb2 vb4 vb5 vbt vcm vbf vbs lna_bias

* core gate resistors and their gate capacitors
xr1p vb1 g1p 0 rhigh w=0.5u l=1.94u
xr1n vb1 g1n 0 rhigh w=0.5u l=1.94u
c1p g1p 0 5.4p
c1n g1n 0 5.4p
c2 vb2 0 0.45p
xr4p vb4 g4p 0 rhigh w=0.5u l=240u
xr4n vb4 g4n 0 rhigh w=0.5u l=240u
c4p g4p 0 1.36p
c4n g4n 0 1.36p
c5 vb5 0 0.8p
ct vbt 0 5f
ccm vcm 0 5f
cf vbf 0 1p

* follower sinks through their gate resistors, drains at the output level
vload vload 0 0.45
xr7p vbs g7p 0 rhigh w=0.5u l=22u
xr7n vbs g7n 0 rhigh w=0.5u l=22u
xsinkp vload g7p 0 0 sg13_lv_nmos w=22u l=0.13u ng=16
xsinkn vload g7n 0 0 sg13_lv_nmos w=22u l=0.13u ng=16

.control
set num_threads=1
op
let vb1 = v(vb1)
let vb2 = v(vb2)
let vb4 = v(vb4)
let vb5 = v(vb5)
let vbt = v(vbt)
let vcm = v(vcm)
let vbf = v(vbf)
let vbs = v(vbs)
let idd = -i(vdd) * 1000
let isink = -i(vload) * 1000 / 2
echo "bias_vb1_v = $&vb1"
echo "bias_vb2_v = $&vb2"
echo "bias_vb4_v = $&vb4"
echo "bias_vb5_v = $&vb5"
echo "bias_vbt_v = $&vbt"
echo "bias_vcm_v = $&vcm"
echo "bias_vbf_v = $&vbf"
echo "bias_vbs_v = $&vbs"
echo "bias_idd_ma = $&idd"
echo "bias_sink_ma = $&isink"

* keep the operating point for the start-up check
set op_vb1 = $&vb1
set op_vb2 = $&vb2
set op_vb4 = $&vb4
set op_vb5 = $&vb5
set op_vbt = $&vbt
set op_vcm = $&vcm
set op_vbf = $&vbf
set op_vbs = $&vbs

* ramp the supply from zero in 1 us and compare every output at 10 us
tran 10n 10u
let last = length(time) - 1
let worst = 0
let worst = max(worst, abs(v(vb1)[last] - $op_vb1))
let worst = max(worst, abs(v(vb2)[last] - $op_vb2))
let worst = max(worst, abs(v(vb4)[last] - $op_vb4))
let worst = max(worst, abs(v(vb5)[last] - $op_vb5))
let worst = max(worst, abs(v(vbt)[last] - $op_vbt))
let worst = max(worst, abs(v(vcm)[last] - $op_vcm))
let worst = max(worst, abs(v(vbf)[last] - $op_vbf))
let worst = max(worst, abs(v(vbs)[last] - $op_vbs))
let worst_mv = worst * 1000
echo "bias_startup_err_mv = $&worst_mv"
.endc
.end
