* rampart-lna noise figure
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

* 100 ohm differential source with DC blocks
* The source resistors are silent, and the measurement adds their noise at
* 290 K from the transfers. ngspice-45 makes a resistor with temp=16.85
* noise as if at 317 K, so temp= cannot hold them at 290 K.
vinp srcp 0 dc 0 ac 0
vinn srcn 0 dc 0 ac 0
rsp srcp blkp 50 noisy=0
rsn srcn blkn 50 noisy=0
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

  * output noise
  * The sweep starts 22 points of 40 a decade below 250 MHz, so every point
  * inside 0.3 to 2.5 GHz stays on the grid of a sweep from 250 MHz.
  alter vinp acmag = 1
  noise v(outp,outn) vinp dec 40 70.459573meg 3g
  setplot previous
  let onoise = onoise_spectrum
  wrdata noise_sel$k onoise
  destroy all

  * transfer from each source
  ac dec 40 70.459573meg 3g
  let gainp = v(outp) - v(outn)
  wrdata gainp_sel$k gainp
  alter vinp acmag = 0
  alter vinn acmag = 1
  ac dec 40 70.459573meg 3g
  let gainn = v(outp) - v(outn)
  wrdata gainn_sel$k gainn
  alter vinn acmag = 0
  destroy all
end
.endc
.end
