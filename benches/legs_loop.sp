legs_loop: loop gain of both leg amplifiers, each opened at its input gate

vdda vdda 0 {vdd}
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

* ladder ends held by followers as in the cell, with 5 uA bias units
xmft 0 vreft end_t end_t sky130_fd_pr__pfet_01v8_lvt w=268.8 l=0.7 nf=24 ad=77.95 as=77.95 pd=551.5 ps=551.5
xmst end_t ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=120
xmfb 0 vrefb end_b end_b sky130_fd_pr__pfet_01v8_lvt w=268.8 l=0.7 nf=24 ad=77.95 as=77.95 pd=551.5 ps=551.5
xmsb end_b ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=120

* top loop open
xopent vreft vrefb end_t end_b st sti sb sb ibp ibn speed vdda 0 refladder_legs
lbreakt st sti 1e12
cinjt sti injt 1
vinjt injt 0 dc 0 ac 1
* bottom loop open
xopenb vreft vrefb end_t end_b ut ut ub ubi ibp ibn speed vdda 0 refladder_legs
lbreakb ub ubi 1e12
cinjb ubi injb 1
vinjb injb 0 dc 0 ac 1

.option num_threads=1 noinit

.control
let pm = vector(4)
let gain = vector(4)
let k = 0
foreach unit 5u 1.25u
  alter iibp dc=$unit
  alter iibn dc=$unit
  if k = 2
    alter vspeed dc=0
  end
  ac dec 20 100 10g
  let top_loop = -v(st)/v(sti)
  let bottom_loop = -v(ub)/v(ubi)
  let mt = db(top_loop)
  let mb = db(bottom_loop)
  let pt = 180/pi*cph(top_loop)
  let pb = 180/pi*cph(bottom_loop)
  let f = real(frequency)
  * crossing between the last point above 0 dB and the next one
  let n = mean(mt gt 0)*length(mt)
  let i = n - 1
  let w = mt[$&i]/(mt[$&i] - mt[$&n])
  let pm[k] = 180 + pt[$&i] + (pt[$&n] - pt[$&i])*w
  let ft = f[$&i]*(f[$&n]/f[$&i])^w
  let n = mean(mb gt 0)*length(mb)
  let i = n - 1
  let w = mb[$&i]/(mb[$&i] - mb[$&n])
  let pm[k+1] = 180 + pb[$&i] + (pb[$&n] - pb[$&i])*w
  let fb = f[$&i]*(f[$&n]/f[$&i])^w
  let gain[k] = mt[0]
  let gain[k+1] = mb[0]
  print ft fb
  let k = k + 2
end
let phase_margin_deg = vecmin(pm)
let loop_gain_db = vecmin(gain)
print pm
print phase_margin_deg loop_gain_db
.endc

.end
