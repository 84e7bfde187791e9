lna_core block bench

* supplies, and the bias block from a 100 uA reference
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
iref vddb iref dc 100u
xbias vddb 0 iref vb1 vb2 vb4 vb5 vbt vcm vbf vbs lna_bias

* 50 ohm sources through bench DC blocks, driven differentially
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp ap 50
rsn srcn an 50
cbp ap inp 1u
cbn an inn 1u

xdut vdd 0 inp inn sp sn vb1 vb2 vb4 vb5 vbt vcm lna_core

* next stage load, ladder input and wiring
xclp sp lp cap_cmim w=73u l=73u
xrlp lp 0 0 rppd w=1u l=3.6u
cwp sp 0 100f
xcln sn ln cap_cmim w=73u l=73u
xrln ln 0 0 rppd w=1u l=3.6u
cwn sn 0 100f

* copies of M1, M3 and RD that read the core's own nets
* The extraction renumbers the core's devices, so their operating point is
* taken from bench copies driven with the core's terminal voltages.
eg1 g1copy 0 xdut.g1p 0 1
ex1 x1copy 0 xdut.xp 0 1
xm1copy x1copy g1copy 0 0 sg13_lv_nmos w=270u l=0.13u ng=135
eg3 g3copy 0 xdut.g3p 0 1
ex3 x3copy 0 xdut.xp 0 1
evdd3 vdd3copy 0 vdd 0 1
xm3copy x3copy g3copy vdd3copy vdd3copy sg13_lv_pmos w=150u l=0.13u ng=50
erd rdtop 0 vdd sp 1
vrd rdtop rdmeas 0
xrdcopy rdmeas 0 0 rppd w=4u l=3.7u

.control
set num_threads=1
save all @n.xm1copy.nsg13_lv_nmos[gm] @n.xm1copy.nsg13_lv_nmos[vdss] @n.xm3copy.nsg13_lv_pmos[gm]
op
let idd = -i(vdd) * 1000
let vgs4 = v(xdut.g4p) - v(xdut.s4p)
let vs4 = v(xdut.s4p)
let id2 = i(vrd) * 1000
let xspare = v(xdut.xp) - @n.xm1copy.nsg13_lv_nmos[vdss]
echo "core_idd_ma = $&idd"
echo "core_vgs4_v = $&vgs4"
echo "core_vs4_v = $&vs4"
echo "core_id2_ma = $&id2"
echo "core_x_spare_v = $&xspare"

* compare M2's current with the signal current at -24 dBm (14.1 mV peak per pin)
let peak = (@n.xm1copy.nsg13_lv_nmos[gm] + @n.xm3copy.nsg13_lv_pmos[gm]) * 14.1e-3 * 1000
let headroom = id2 / peak
echo "core_signal_peak_ma = $&peak"
echo "core_id2_over_peak = $&headroom"

ac dec 40 10meg 5g
let gain = db(v(sp, sn) / v(inp, inn))
let zp = v(inp) / ((v(srcp) - v(ap)) / 50)
let zn = v(inn) / ((v(srcn) - v(an)) / 50)
let s11p = db((zp - 50) / (zp + 50))
let s11n = db((zn - 50) / (zn + 50))
let cinp = imag(1 / zp) / (2 * pi * frequency) * 1e15
meas ac core_gain_100m_db find gain at=100meg
meas ac core_gain_1g_db find gain at=1g
meas ac core_gain_2g5_db find gain at=2.5g
meas ac core_gain_min_db min gain from=75meg to=2.5g
meas ac s11p_max max s11p from=75meg to=2.5g
meas ac s11n_max max s11n from=75meg to=2.5g
meas ac core_cin_ff find cinp at=2.5g

* report the droop from 100 MHz to the band edge
let droop = core_gain_100m_db - core_gain_2g5_db
echo "core_droop_db = $&droop"

* check the measures that the worst case uses
if s11p_max > -1000 and s11n_max > -1000
  let s11w = max(s11p_max, s11n_max)
  echo "core_s11_worst_db = $&s11w"
else
  echo "s11 measure failed"
  quit 1
end
.endc
.end
