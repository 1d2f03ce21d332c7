subtha full-scale steps into the fine bank, references from ideal taps
.option num_threads=1
.param ibias=5u
.include ../cells/fine_bank.sp
.include ../build/rtl/ctrl_phase.sp

vdda vdda 0 {vdd}
vspeed speed 0 {vdd}
vddd vddd 0 {vddd}

* bias lines
iibp ibp 0 {ibias}
xibp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
iibn vdda ibn 5u
xibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm_s 0 0.3
rcm vcm_s vcm 50
vreft reft_s 0 0.5656
rreft reft_s vreft 50
vrefb refb_s 0 0.0344
rrefb refb_s vrefb 50

* clock, reset and sync: q0 at 4 ns + k * 12.5 ns, phases right from q2 of sample 1
vck ck_s 0 pulse(0 {vddd} 3.95n 0.1n 0.1n 3.025n 6.25n)
rck ck_s ck2x 50
vrst rst_s 0 pwl(0 0 2n 0 2.1n {vddd})
rrst rst_s rst_n 50
vsync sync_s 0 pwl(0 0 16.5n 0 16.6n {vddd} 22.75n {vddd} 22.85n 0)
rsync sync_s sync 50
xphase ck2x sync rst_n ckc trk ckf vddd 0 ctrl_phase
cwtrk trk 0 20f
cwckc ckc 0 30f

* held samples from the front end, full scale of either sign (+ is inp high) from sample 2 on:
* 0 0 + - + - - + +, so that samples 3 and 4 step across full scale with the next sample
* of the other sign arriving during their hold, and samples 5 and 7 with it equal
vinp inp_s 0 pwl(0 0.3 29n 0.3 29.2n 0.55 41.5n 0.55 41.7n 0.05 54n 0.05 54.2n 0.55 66.5n 0.55 66.7n 0.05 91.5n 0.05 91.7n 0.55)
vinn inn_s 0 pwl(0 0.3 29n 0.3 29.2n 0.05 41.5n 0.05 41.7n 0.55 54n 0.55 54.2n 0.05 66.5n 0.05 66.7n 0.55 91.5n 0.55 91.7n 0.05)
rinp inp_s inp 100
rinn inn_s inn 100

xdut inp inn vcm trk ckc speed outp outn ibp vdda 0 subtha

* end follower stand-ins, one finger a section, at the ladder's ends with a dc load only
xendt0 0 vreft endt endt sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.248 as=3.248 pd=22.98 ps=22.98
xendt1 endtd1 vreft endt endt sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.248 as=3.248 pd=22.98 ps=22.98
xendt2 endtd2 vreft endt endt sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.248 as=3.248 pd=22.98 ps=22.98
xendt3 endtd3 vreft endt endt sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.248 as=3.248 pd=22.98 ps=22.98
xendts1 endtd1 speed 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xendts2 endtd2 speed 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xendts3 endtd3 speed 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xendtsrc endt ibp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=29 as=29 pd=211.6 ps=211.6
xendb0 0 vrefb endb endb sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.248 as=3.248 pd=22.98 ps=22.98
xendb1 endbd1 vrefb endb endb sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.248 as=3.248 pd=22.98 ps=22.98
xendb2 endbd2 vrefb endb endb sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.248 as=3.248 pd=22.98 ps=22.98
xendb3 endbd3 vrefb endb endb sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.248 as=3.248 pd=22.98 ps=22.98
xendbs1 endbd1 speed 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xendbs2 endbd2 speed 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xendbs3 endbd3 speed 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xendbsrc endb ibp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=29 as=29 pd=211.6 ps=211.6

* fine references: ideal taps between the stand-ins (one end segment outside taps -4 and 132),
* through 300 ohm for the ladder and selector; the sub-range that each sample's coarse
* decision selects (8 for 0, 15 for +, 0 for -), 0.8 ns after its CKC edge
vsel1 sel1 0 pwl(0 0 23.55n 0 23.7n 1 48.55n 1 48.7n 0 61.05n 0 61.2n 1 73.55n 1 73.7n 0 98.55n 0 98.7n 1)
vsel2 sel2 0 pwl(0 0 23.55n 0 23.7n 1 36.05n 1 36.2n 0)
brp1 rfp1_s 0 v = v(endb) + (0.036232 + 0.869565 * v(sel1) - 0.326087 * v(sel2)) * (v(endt) - v(endb))
rrp1 rfp1_s rfp1 300
brp2 rfp2_s 0 v = v(endb) + (0.043478 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp2 rfp2_s rfp2 300
brp3 rfp3_s 0 v = v(endb) + (0.050725 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp3 rfp3_s rfp3 300
brp4 rfp4_s 0 v = v(endb) + (0.057971 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp4 rfp4_s rfp4 300
brp5 rfp5_s 0 v = v(endb) + (0.065217 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp5 rfp5_s rfp5 300
brp6 rfp6_s 0 v = v(endb) + (0.072464 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp6 rfp6_s rfp6 300
brp7 rfp7_s 0 v = v(endb) + (0.079710 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp7 rfp7_s rfp7 300
brp8 rfp8_s 0 v = v(endb) + (0.086957 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp8 rfp8_s rfp8 300
brp9 rfp9_s 0 v = v(endb) + (0.094203 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp9 rfp9_s rfp9 300
brp10 rfp10_s 0 v = v(endb) + (0.101449 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp10 rfp10_s rfp10 300
brp11 rfp11_s 0 v = v(endb) + (0.108696 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp11 rfp11_s rfp11 300
brp12 rfp12_s 0 v = v(endb) + (0.115942 + 0.869565 * v(sel1) - 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrp12 rfp12_s rfp12 300
brp13 rfp13_s 0 v = v(endb) + (0.014493 + 0.869565 * v(sel1) - 0.326087 * v(sel2)) * (v(endt) - v(endb))
rrp13 rfp13_s rfp13 300
brp14 rfp14_s 0 v = v(endb) + (0.021739 + 0.869565 * v(sel1) - 0.326087 * v(sel2)) * (v(endt) - v(endb))
rrp14 rfp14_s rfp14 300
brp15 rfp15_s 0 v = v(endb) + (0.028986 + 0.869565 * v(sel1) - 0.326087 * v(sel2)) * (v(endt) - v(endb))
rrp15 rfp15_s rfp15 300
brn1 rfn1_s 0 v = v(endb) + (0.963768 - 0.869565 * v(sel1) + 0.326087 * v(sel2)) * (v(endt) - v(endb))
rrn1 rfn1_s rfn1 300
brn2 rfn2_s 0 v = v(endb) + (0.956522 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn2 rfn2_s rfn2 300
brn3 rfn3_s 0 v = v(endb) + (0.949275 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn3 rfn3_s rfn3 300
brn4 rfn4_s 0 v = v(endb) + (0.942029 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn4 rfn4_s rfn4 300
brn5 rfn5_s 0 v = v(endb) + (0.934783 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn5 rfn5_s rfn5 300
brn6 rfn6_s 0 v = v(endb) + (0.927536 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn6 rfn6_s rfn6 300
brn7 rfn7_s 0 v = v(endb) + (0.920290 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn7 rfn7_s rfn7 300
brn8 rfn8_s 0 v = v(endb) + (0.913043 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn8 rfn8_s rfn8 300
brn9 rfn9_s 0 v = v(endb) + (0.905797 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn9 rfn9_s rfn9 300
brn10 rfn10_s 0 v = v(endb) + (0.898551 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn10 rfn10_s rfn10 300
brn11 rfn11_s 0 v = v(endb) + (0.891304 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn11 rfn11_s rfn11 300
brn12 rfn12_s 0 v = v(endb) + (0.884058 - 0.869565 * v(sel1) + 0.434783 * v(sel2)) * (v(endt) - v(endb))
rrn12 rfn12_s rfn12 300
brn13 rfn13_s 0 v = v(endb) + (0.985507 - 0.869565 * v(sel1) + 0.326087 * v(sel2)) * (v(endt) - v(endb))
rrn13 rfn13_s rfn13 300
brn14 rfn14_s 0 v = v(endb) + (0.978261 - 0.869565 * v(sel1) + 0.326087 * v(sel2)) * (v(endt) - v(endb))
rrn14 rfn14_s rfn14 300
brn15 rfn15_s 0 v = v(endb) + (0.971014 - 0.869565 * v(sel1) + 0.326087 * v(sel2)) * (v(endt) - v(endb))
rrn15 rfn15_s rfn15 300

xfine outp outn rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11 rfp12 rfp13 rfp14 rfp15
+ rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15 ckf ckc speed
+ thf1 thf2 thf3 thf4 thf5 thf6 thf7 thf8 thf9 thf10 thf11 thf12 thf13 thf14 thf15 ibn vdda 0 fine_bank

.control
save v(vdda) v(vddd) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(trk) v(ckc) v(ckf) v(xdut.clamp) v(xdut.hold) v(xdut.sample) v(endt) v(endb)
tran 0.25n 109n
let od = v(outp) - v(outn)
let gd = v(xdut.gp) - v(xdut.gn)
let vd = vecmax(v(vddd))
let half = 0.5 * vecmax(v(vdda))
set vd = "$&vd"
set half = "$&half"

* a failed measure keeps the value set here, so each one is checked before printing
let h3 = -1
let h4 = -1
let h5 = -1
let h7 = -1
let s1 = -1
let s3 = -1
let s4 = -1
let s5 = -1
let s7 = -1
let ckc_high = -1
let clamp_on = -1
let input_on = -1
let clamp_off = -1
let input_off = -1
let hold_on = -1
meas tran h3 when v(trk)=half fall=1 td=49.4n
meas tran h4 when v(trk)=half fall=1 td=61.9n
meas tran h5 when v(trk)=half fall=1 td=74.4n
meas tran h7 when v(trk)=half fall=1 td=99.4n
meas tran s1 when v(ckf)=half rise=1 td=30.5n
meas tran s3 when v(ckf)=half rise=1 td=55.5n
meas tran s4 when v(ckf)=half rise=1 td=68n
meas tran s5 when v(ckf)=half rise=1 td=80.5n
meas tran s7 when v(ckf)=half rise=1 td=105.5n
meas tran ckc_high when v(ckc)=half rise=1 td=58.5n
meas tran clamp_on when v(xdut.clamp)=half rise=1 td=58.5n
meas tran input_on when v(xdut.sample)=half rise=1 td=58.5n
meas tran clamp_off when v(xdut.clamp)=half fall=1 td=61.9n
meas tran input_off when v(xdut.sample)=half fall=1 td=61.9n
meas tran hold_on when v(xdut.hold)=half rise=1 td=61.9n
let times = vector(15)
let times[0] = h3
let times[1] = h4
let times[2] = h5
let times[3] = h7
let times[4] = s1
let times[5] = s3
let times[6] = s4
let times[7] = s5
let times[8] = s7
let times[9] = ckc_high
let times[10] = clamp_on
let times[11] = input_on
let times[12] = clamp_off
let times[13] = input_off
let times[14] = hold_on
set found = 0
if vecmin(times) > 0
  set found = 1
  let at3 = h3 + 5n
  let at4 = h4 + 5n
  let at5 = h5 + 5n
  let at7 = h7 + 5n
  let before1 = s1 - 30p
  let before3 = s3 - 30p
  let before4 = s4 - 30p
  meas tran e3 find od at=at3
  meas tran e4 find od at=at4
  meas tran e5 find od at=at5
  meas tran e7 find od at=at7
  meas tran zero_end find od at=before1
  meas tran low_end find od at=before3
  meas tran high_end find od at=before4
  meas tran g_low find gd at=before3
  meas tran g_high find gd at=before4
  let before_hold = h4 - 30p
  meas tran reset_od find od at=before_hold
  meas tran top find v(endt) at=108n
  meas tran bottom find v(endb) at=108n
  let end_gain = (top - bottom) / (0.5656 - 0.0344)
  let reset_mv = 1000 * abs(reset_od)
  let clamp_delay_ns = 1e9 * (clamp_on - ckc_high)
  let input_delay_ns = 1e9 * (input_on - ckc_high)
  let clamp_open_ns = 1e9 * (clamp_off - h4)
  let input_open_ns = 1e9 * (input_off - h4)
  let hold_delay_ns = 1e9 * (hold_on - h4)
  let g = (g_high - g_low) / 1.0
  let gain = (high_end - low_end) / 1.0
  let offset_mv = 1000 * abs(zero_end)
  set e3 = "$&e3"
  set e4 = "$&e4"
  set e5 = "$&e5"
  set e7 = "$&e7"
  echo "g = $&g"
  echo "gain = $&gain"
  echo "offset_mv = $&offset_mv"
  echo "end_gain = $&end_gain"
  echo "reset_mv = $&reset_mv"
  echo "clamp_delay_ns = $&clamp_delay_ns"
  echo "input_delay_ns = $&input_delay_ns"
  echo "clamp_open_ns = $&clamp_open_ns"
  echo "input_open_ns = $&input_open_ns"
  echo "hold_delay_ns = $&hold_delay_ns"
else
  echo "a clock or switch edge was not found"
end

* the settled value of each measured hold: the same run again with the clock's pulses ending
* at the CK2X fall that starts that sample's hold, and the input and the coarse decisions
* kept at that sample's, read 40 ns after the hold edge
if $found
  * sample 3
  alter @vck[pulse] = [ 0 $vd 3.95n 0.1n 0.1n 3.025n 6.25n 8 ]
  alter @vinp[pwl] = [ 0 0.3 29n 0.3 29.2n 0.55 41.5n 0.55 41.7n 0.05 ]
  alter @vinn[pwl] = [ 0 0.3 29n 0.3 29.2n 0.05 41.5n 0.05 41.7n 0.55 ]
  alter @vsel1[pwl] = [ 0 0 23.55n 0 23.7n 1 48.55n 1 48.7n 0 ]
  alter @vsel2[pwl] = [ 0 0 23.55n 0 23.7n 1 36.05n 1 36.2n 0 ]
  tran 0.25n 92.375n
  let odk = v(outp) - v(outn)
  let hk = -1
  meas tran hk when v(trk)=$half fall=1 td=49.375n
  if hk > 0
    let atc = hk + 5n
    let atl = hk + 30n
    let atf = hk + 40n
    meas tran odc find odk at=atc
    meas tran odl find odk at=atl
    meas tran odf find odk at=atf
    set c3 = "$&odc"
    set l3 = "$&odl"
    set f3 = "$&odf"
  else
    echo "the hold edge of sample 3 was not found in its stopped run"
    set found = 0
  end
  * sample 4
  alter @vck[pulse] = [ 0 $vd 3.95n 0.1n 0.1n 3.025n 6.25n 10 ]
  alter @vinp[pwl] = [ 0 0.3 29n 0.3 29.2n 0.55 41.5n 0.55 41.7n 0.05 54n 0.05 54.2n 0.55 ]
  alter @vinn[pwl] = [ 0 0.3 29n 0.3 29.2n 0.05 41.5n 0.05 41.7n 0.55 54n 0.55 54.2n 0.05 ]
  alter @vsel1[pwl] = [ 0 0 23.55n 0 23.7n 1 48.55n 1 48.7n 0 61.05n 0 61.2n 1 ]
  alter @vsel2[pwl] = [ 0 0 23.55n 0 23.7n 1 36.05n 1 36.2n 0 ]
  tran 0.25n 104.875n
  let odk = v(outp) - v(outn)
  let hk = -1
  meas tran hk when v(trk)=$half fall=1 td=61.875n
  if hk > 0
    let atc = hk + 5n
    let atl = hk + 30n
    let atf = hk + 40n
    meas tran odc find odk at=atc
    meas tran odl find odk at=atl
    meas tran odf find odk at=atf
    set c4 = "$&odc"
    set l4 = "$&odl"
    set f4 = "$&odf"
  else
    echo "the hold edge of sample 4 was not found in its stopped run"
    set found = 0
  end
  * sample 5
  alter @vck[pulse] = [ 0 $vd 3.95n 0.1n 0.1n 3.025n 6.25n 12 ]
  alter @vinp[pwl] = [ 0 0.3 29n 0.3 29.2n 0.55 41.5n 0.55 41.7n 0.05 54n 0.05 54.2n 0.55 66.5n 0.55 66.7n 0.05 ]
  alter @vinn[pwl] = [ 0 0.3 29n 0.3 29.2n 0.05 41.5n 0.05 41.7n 0.55 54n 0.55 54.2n 0.05 66.5n 0.05 66.7n 0.55 ]
  alter @vsel1[pwl] = [ 0 0 23.55n 0 23.7n 1 48.55n 1 48.7n 0 61.05n 0 61.2n 1 73.55n 1 73.7n 0 ]
  alter @vsel2[pwl] = [ 0 0 23.55n 0 23.7n 1 36.05n 1 36.2n 0 ]
  tran 0.25n 117.375n
  let odk = v(outp) - v(outn)
  let hk = -1
  meas tran hk when v(trk)=$half fall=1 td=74.375n
  if hk > 0
    let atc = hk + 5n
    let atl = hk + 30n
    let atf = hk + 40n
    meas tran odc find odk at=atc
    meas tran odl find odk at=atl
    meas tran odf find odk at=atf
    set c5 = "$&odc"
    set l5 = "$&odl"
    set f5 = "$&odf"
  else
    echo "the hold edge of sample 5 was not found in its stopped run"
    set found = 0
  end
  * sample 7
  alter @vck[pulse] = [ 0 $vd 3.95n 0.1n 0.1n 3.025n 6.25n 16 ]
  alter @vinp[pwl] = [ 0 0.3 29n 0.3 29.2n 0.55 41.5n 0.55 41.7n 0.05 54n 0.05 54.2n 0.55 66.5n 0.55 66.7n 0.05 91.5n 0.05 91.7n 0.55 ]
  alter @vinn[pwl] = [ 0 0.3 29n 0.3 29.2n 0.05 41.5n 0.05 41.7n 0.55 54n 0.55 54.2n 0.05 66.5n 0.05 66.7n 0.55 91.5n 0.55 91.7n 0.05 ]
  alter @vsel1[pwl] = [ 0 0 23.55n 0 23.7n 1 48.55n 1 48.7n 0 61.05n 0 61.2n 1 73.55n 1 73.7n 0 98.55n 0 98.7n 1 ]
  alter @vsel2[pwl] = [ 0 0 23.55n 0 23.7n 1 36.05n 1 36.2n 0 ]
  tran 0.25n 142.375n
  let odk = v(outp) - v(outn)
  let hk = -1
  meas tran hk when v(trk)=$half fall=1 td=99.375n
  if hk > 0
    let atc = hk + 5n
    let atl = hk + 30n
    let atf = hk + 40n
    meas tran odc find odk at=atc
    meas tran odl find odk at=atl
    meas tran odf find odk at=atf
    set c7 = "$&odc"
    set l7 = "$&odl"
    set f7 = "$&odf"
  else
    echo "the hold edge of sample 7 was not found in its stopped run"
    set found = 0
  end
end
if $found
  let drift_uv = 1e6 * max(max(abs($f3 - $l3), abs($f4 - $l4)), max(abs($f5 - $l5), abs($f7 - $l7)))
  let other_mv = 1000 * max(abs($e3 - $f3), abs($e4 - $f4))
  let equal_mv = 1000 * max(abs($e5 - $f5), abs($e7 - $f7))
  let stopped_mv = 1000 * max(max(abs($c3 - $f3), abs($c4 - $f4)), max(abs($c5 - $f5), abs($c7 - $f7)))
  echo "final_drift_uv = $&drift_uv"
  echo "settle_other_mv = $&other_mv"
  echo "settle_equal_mv = $&equal_mv"
  echo "settle_stopped_mv = $&stopped_mv"
  * a hold still moving over its last 10 ns has no final value to judge against
  if drift_uv < 20
    let settle_error_mv = max(other_mv, equal_mv)
    echo "settle_error_mv = $&settle_error_mv"
  else
    echo "the held output still moves by $&drift_uv uV over the last 10 ns of a stopped run"
  end
end
.endc
.end
