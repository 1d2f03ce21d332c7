ladder_legs: compensation legs against the ladder current, ladder ends against a signal follower

vdda vdda 0 {vdd}
vdut vdut 0 {vdd}
vddd vddd 0 {vddd}
vspeed speed 0 {vdd}
vreft_src vreft_s 0 0.5656
rreft vreft_s vreft 50
vrefb_src vrefb_s 0 0.0344
rrefb vrefb_s vrefb 50

* bias lines, alter sets the low-power mode
iibp ibp 0 5u
xmbp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
iibn vdda ibn 5u
xmbn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sub-range 0
vthc thc 0 0
xdut vreft vrefb thc thc thc thc thc thc thc thc
+ thc thc thc thc thc thc thc rcp1 rcp2 rcp3 rcp4 rcp5
+ rcp6 rcp7 rcp8 rcp9 rcp10 rcp11 rcp12 rcp13 rcp14 rcp15 rcn1 rcn2
+ rcn3 rcn4 rcn5 rcn6 rcn7 rcn8 rcn9 rcn10 rcn11 rcn12 rcn13 rcn14
+ rcn15 rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11
+ rfp12 rfp13 rfp14 rfp15 rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8
+ rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15 ibp ibn speed vdut vddd 0
+ refladder

* signal followers as in cfollow: 8 fingers in two halves, 40 bias units
xsft vreft sf_t ibp speed vdda signal_follower
xsfb vrefb sf_b ibp speed vdda signal_follower

.subckt signal_follower gate out ibp speed vdda
xf0 0 gate out out sky130_fd_pr__pfet_01v8_lvt w=44.8 l=0.7 nf=4 ad=13 as=13 pd=91.92 ps=91.92
xf1 d1 gate out out sky130_fd_pr__pfet_01v8_lvt w=44.8 l=0.7 nf=4 ad=13 as=13 pd=91.92 ps=91.92
xs1 d1 speed 0 0 sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.68 ps=13.68
xsrc out ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40
.ends

.option num_threads=1 noinit

.control
let leg = vector(2)
let cm = vector(2)
let ladder = vector(2)
let room = vector(2)
let supply = vector(2)
let mode = 0
foreach unit 5u 1.25u
  alter iibp dc=$unit
  alter iibn dc=$unit
  if mode = 1
    alter vspeed dc=0
  end
  op
  let top = abs(@r.xdut.xrl_131_0.x0.rbody[i] + @r.xdut.xrl_131_1.x0.rbody[i] + @r.xdut.xrl_131_2.x0.rbody[i] + @r.xdut.xrl_131_3.x0.rbody[i] + @r.xdut.xrl_131_4.x0.rbody[i] + @r.xdut.xrl_131_5.x0.rbody[i])
  let bottom = abs(@r.xdut.xrl_m4_0.x0.rbody[i] + @r.xdut.xrl_m4_1.x0.rbody[i] + @r.xdut.xrl_m4_2.x0.rbody[i] + @r.xdut.xrl_m4_3.x0.rbody[i] + @r.xdut.xrl_m4_4.x0.rbody[i] + @r.xdut.xrl_m4_5.x0.rbody[i])
  let src = abs(@m.xdut.xlegs.xmlt.msky130_fd_pr__pfet_01v8[id])
  let snk = abs(@m.xdut.xlegs.xmlb.msky130_fd_pr__nfet_01v8[id])
  let et = abs(src - top)
  let eb = abs(snk - bottom)
  let leg[mode] = et + (eb - et) * (eb gt et)
  let ct = abs(v(xdut.end_top) - v(sf_t))
  let cb = abs(v(xdut.end_bot) - v(sf_b))
  let cm[mode] = ct + (cb - ct) * (cb gt ct)
  let ladder[mode] = top
  let room[mode] = v(vdut) - v(xdut.end_top)
  let supply[mode] = -i(vdut)
  print top bottom src snk v(xdut.end_top) v(sf_t) v(xdut.end_bot) v(sf_b)
  let mode = mode + 1
end
let leg_error_ua = vecmax(leg) * 1e6
let cm_error_mv = vecmax(cm) * 1e3
let ladder_fast_ua = ladder[0] * 1e6
let ladder_low_ua = ladder[1] * 1e6
let headroom_top_mv = vecmin(room) * 1e3
let supply_fast_ua = supply[0] * 1e6
let supply_low_ua = supply[1] * 1e6
print leg_error_ua cm_error_mv ladder_fast_ua ladder_low_ua headroom_top_mv supply_fast_ua supply_low_ua
.endc

.end
