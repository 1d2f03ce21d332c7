coarse path after full-scale steps, with the subTHA on the same input
.option num_threads=1
.param ibias=5u
.include ../cells/coarse_bank.sp

vdda vdda 0 {vdd}
vspeed speed 0 {vdd}
vddd vddd 0 {vddd}

* bias lines
iibp ibp 0 {ibias}
xibp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
iibn vdda ibn {ibias}
xibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vreft reft_s 0 0.5656
rreft reft_s vreft 50
vrefb refb_s 0 0.0344
rrefb refb_s vrefb 50
vcm vcm_s 0 0.3
rvcm vcm_s vcm 50

* held samples from q0 = 2.5 ns: low end, then the high end and the low end for two periods
* each; the second strobe on a level gives the final value, because the subTHA loads the
* inputs during its own acquisition after every strobe
vinp inp_s 0 pwl(0 0.05 2.5n 0.05 2.7n 0.55 27.5n 0.55 27.7n 0.05)
vinn inn_s 0 pwl(0 0.55 2.5n 0.55 2.7n 0.05 27.5n 0.05 27.7n 0.55)
rinp inp_s inp 100
rinn inn_s inn 100

* ckc high q2 to q0, trk high q1 to q3, 150 ps edges
vckc ckc_s 0 pulse(0 {vddd} 8.675n 150p 150p 6.1n 12.5n)
rckc ckc_s ckc 100
vtrk trk_s 0 pulse(0 {vddd} 5.55n 150p 150p 6.1n 12.5n)
rtrk trk_s trk 100

xtha inp inn vcm trk ckc speed thp thn ibp vdda 0 subtha
cthp thp 0 1.6p
cthn thn 0 1.6p
xcf inp inn speed cfp cfn ibp vdda 0 cfollow
xref vreft vrefb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rcp1 rcp2 rcp3 rcp4 rcp5 rcp6 rcp7 rcp8 rcp9 rcp10 rcp11 rcp12 rcp13 rcp14 rcp15
+ rcn1 rcn2 rcn3 rcn4 rcn5 rcn6 rcn7 rcn8 rcn9 rcn10 rcn11 rcn12 rcn13 rcn14 rcn15
+ rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11 rfp12 rfp13 rfp14 rfp15
+ rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15
+ ibp ibn speed vdda vddd 0 refladder
xcb cfp cfn rcp1 rcp2 rcp3 rcp4 rcp5 rcp6 rcp7 rcp8 rcp9 rcp10 rcp11 rcp12 rcp13 rcp14 rcp15
+ rcn1 rcn2 rcn3 rcn4 rcn5 rcn6 rcn7 rcn8 rcn9 rcn10 rcn11 rcn12 rcn13 rcn14 rcn15 ckc speed
+ thc1 thc2 thc3 thc4 thc5 thc6 thc7 thc8 thc9 thc10 thc11 thc12 thc13 thc14 thc15 ibn vdda 0 coarse_bank

.control
save v(cfp) v(cfn) v(ckc) v(vdda)
tran 0.5n 52.5n
let od = v(cfp) - v(cfn)
let half = 0.5 * vecmax(v(vdda))

* a failed measure keeps the value set here, so each one is checked before printing
let strobe1 = -1
let strobe2 = -1
let strobe3 = -1
let strobe4 = -1
meas tran strobe1 when v(ckc)=half rise=1
meas tran strobe2 when v(ckc)=half rise=2
meas tran strobe3 when v(ckc)=half rise=3
meas tran strobe4 when v(ckc)=half rise=4
let times = vector(4)
let times[0] = strobe1
let times[1] = strobe2
let times[2] = strobe3
let times[3] = strobe4

if vecmin(times) > 0
  meas tran rise_q2 find od at=strobe1
  meas tran rise_end find od at=strobe2
  meas tran fall_q2 find od at=strobe3
  meas tran fall_end find od at=strobe4
  let error_mv = 1000 * max(abs(rise_q2 - rise_end), abs(fall_q2 - fall_end))
  echo "error_mv = $&error_mv"
else
  echo "a coarse strobe was not found"
end
.endc
.end
