subtha full-scale steps with its drivers, the phase generator and the fine bank as load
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

* the fine bank and its references, switched as the coarse latches would switch them: the
* sub-range that each sample's coarse decision selects (8 for 0, 15 for +, 0 for -)
vthca thca 0 pwl(0 0 23.25n 0 23.4n {vddd} 48.25n {vddd} 48.4n 0 60.75n 0 60.9n {vddd} 73.25n {vddd} 73.4n 0 98.25n 0 98.4n {vddd})
vthcb thcb 0 pwl(0 0 35.75n 0 35.9n {vddd} 48.25n {vddd} 48.4n 0 60.75n 0 60.9n {vddd} 73.25n {vddd} 73.4n 0 98.25n 0 98.4n {vddd})
xref vreft vrefb thca thca thca thca thca thca thca thca thcb thcb thcb thcb thcb thcb thcb
+ rcp1 rcp2 rcp3 rcp4 rcp5 rcp6 rcp7 rcp8 rcp9 rcp10 rcp11 rcp12 rcp13 rcp14 rcp15
+ rcn1 rcn2 rcn3 rcn4 rcn5 rcn6 rcn7 rcn8 rcn9 rcn10 rcn11 rcn12 rcn13 rcn14 rcn15
+ rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11 rfp12 rfp13 rfp14 rfp15
+ rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15
+ ibp ibn speed vdda vddd 0 refladder
xfine outp outn rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11 rfp12 rfp13 rfp14 rfp15
+ rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15 ckf ckc speed
+ thf1 thf2 thf3 thf4 thf5 thf6 thf7 thf8 thf9 thf10 thf11 thf12 thf13 thf14 thf15 ibn vdda 0 fine_bank

.control
save v(vdda) v(vddd) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(trk) v(ckf)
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
meas tran h3 when v(trk)=half fall=1 td=49.4n
meas tran h4 when v(trk)=half fall=1 td=61.9n
meas tran h5 when v(trk)=half fall=1 td=74.4n
meas tran h7 when v(trk)=half fall=1 td=99.4n
meas tran s1 when v(ckf)=half rise=1 td=30.5n
meas tran s3 when v(ckf)=half rise=1 td=55.5n
meas tran s4 when v(ckf)=half rise=1 td=68n
meas tran s5 when v(ckf)=half rise=1 td=80.5n
meas tran s7 when v(ckf)=half rise=1 td=105.5n
let times = vector(9)
let times[0] = h3
let times[1] = h4
let times[2] = h5
let times[3] = h7
let times[4] = s1
let times[5] = s3
let times[6] = s4
let times[7] = s5
let times[8] = s7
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
  alter @vthca[pwl] = [ 0 0 23.25n 0 23.4n $vd 48.25n $vd 48.4n 0 ]
  alter @vthcb[pwl] = [ 0 0 35.75n 0 35.9n $vd 48.25n $vd 48.4n 0 ]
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
  alter @vthca[pwl] = [ 0 0 23.25n 0 23.4n $vd 48.25n $vd 48.4n 0 60.75n 0 60.9n $vd ]
  alter @vthcb[pwl] = [ 0 0 35.75n 0 35.9n $vd 48.25n $vd 48.4n 0 60.75n 0 60.9n $vd ]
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
  alter @vthca[pwl] = [ 0 0 23.25n 0 23.4n $vd 48.25n $vd 48.4n 0 60.75n 0 60.9n $vd 73.25n $vd 73.4n 0 ]
  alter @vthcb[pwl] = [ 0 0 35.75n 0 35.9n $vd 48.25n $vd 48.4n 0 60.75n 0 60.9n $vd 73.25n $vd 73.4n 0 ]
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
  alter @vthca[pwl] = [ 0 0 23.25n 0 23.4n $vd 48.25n $vd 48.4n 0 60.75n 0 60.9n $vd 73.25n $vd 73.4n 0 98.25n 0 98.4n $vd ]
  alter @vthcb[pwl] = [ 0 0 35.75n 0 35.9n $vd 48.25n $vd 48.4n 0 60.75n 0 60.9n $vd 73.25n $vd 73.4n 0 98.25n 0 98.4n $vd ]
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
