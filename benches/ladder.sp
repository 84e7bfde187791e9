ladder block bench

* Model the stage output as 200 ohm with 250 fF, as the whole amplifier shows
* at sp. Without the capacitance the loss that sel0 takes from out is missed.
vsrc src 0 dc 0.6 ac 1
rsrc src in 200
csrc in 0 250f

* ladder, follower and wire load
vpin in pin dc 0
xdut 0 pin out sel0 sel1 sel2 sel3 sel4 lna_ladder
cload out 0 80f
iprobe 0 out dc 0 ac 0

* gain select, one-hot
vsup sup 0 {vdd}
vsel0 sel0 0 dc 0
vsel1 sel1 0 dc 0
vsel2 sel2 0 dc 0
vsel3 sel3 0 dc 0
vsel4 sel4 0 dc 0

.control
set num_threads=1
op
let vsupply = v(sup)
set supply = $&vsupply

* sweep the five settings
foreach k 0 1 2 3 4
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel4 dc = 0
  alter vsel$k dc = $supply
  ac dec 40 75meg 2.5g
end

* gain at 1 GHz and input resistance at 100 MHz, plots ac1 to ac5
foreach k 0 1 2 3 4
  let plotnum = $k + 1
  setplot ac$&plotnum
  let gain = vdb(out)
  let rin = real(v(pin) / i(vpin))
  let g1g = 1e6
  meas ac g1g find gain at=1g
  let r100m = -1
  meas ac r100m find rin at=100meg
  if g1g > 1e5
    echo "error: gain at 1 GHz not measured in setting $k"
  end
  if r100m < 0
    echo "error: input resistance not measured in setting $k"
  end
  echo "ladder_gain_sel{$k}_db = $&g1g"
  set rin$k = $&r100m
end

* input resistance and its spread over the settings
let rins = vector(5)
let rins[0] = $rin0
let rins[1] = $rin1
let rins[2] = $rin2
let rins[3] = $rin3
let rins[4] = $rin4
let spread = (vecmax(rins) - vecmin(rins)) / mean(rins) * 100
echo "ladder_rin_ohm = $rin0"
echo "ladder_rin_spread_pct = $&spread"

* step error against the top setting over the band
let g0 = db(ac1.v(out))
let e1 = vecmax(abs(g0 - db(ac2.v(out)) - 6))
let e2 = vecmax(abs(g0 - db(ac3.v(out)) - 12))
let e3 = vecmax(abs(g0 - db(ac4.v(out)) - 18))
let e4 = vecmax(abs(g0 - db(ac5.v(out)) - 24))
let errors = vector(4)
let errors[0] = e1
let errors[1] = e2
let errors[2] = e3
let errors[3] = e4
let worst = vecmax(errors)
echo "ladder_step_error_db = $&worst"

* capacitance of the out node with every switch off
alter vsel4 dc = 0
alter vsrc ac = 0
alter iprobe ac = 1
ac lin 1 1g 1g
let cout = imag(1 / v(out)) / (2 * pi * 1e9) * 1e15
echo "ladder_out_node_ff = $&cout"
.endc
.end
