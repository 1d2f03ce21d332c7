fine comparator decision time with 1 mV overdrive at both ends of the range
.option num_threads=1
.param speed=1
.param unit={5u*(0.25+0.75*speed)}
.param fingers={3+9*speed}
.param tper={12.5n/(0.25+0.75*speed)}
.param big=0.25
.param od=1m

vdda vdda 0 {vdd}
vspeed speed 0 {speed*vdd}

* bias lines
ibp ibp 0 {unit}
xbiasp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibn vdda ibn {unit}
xbiasn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap followers, taps -3 and 131
* a quarter of the fingers conduct in low-power mode, as in the real followers, so the
* shift is the same in both modes
.subckt tapfollower in out ibp vdda
xsrc out ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfol 0 in out out sky130_fd_pr__pfet_01v8_lvt w={11.2*fingers} l=0.7 nf={fingers}
+ ad={3.248*fingers} as={3.248*fingers} pd={22.98*fingers} ps={22.98*fingers}
.ends
vtm3 tm3 0 0.038306
vt131 t131 0 0.561716
xfm3 tm3 fm3 ibp vdda tapfollower
xf131 t131 f131 ibp vdda tapfollower

* clock, 150 ps edges
vck ckgen 0 pulse(0 {vddd} {tper/2-75p} 150p 150p {tper/2-150p} {tper})
rck ckgen ck 100

* equalizer, low for the quarter period after each falling clock edge, with the delay and
* edges of the bank's gate at ss, -40 C
veqb eqb_s 0 pulse({vddd} 0 {tper-0.12n} 1.2n 1.2n {tper/4-1.2n} {tper})
reqb eqb_s eqb 100

* overdrive pattern, changes at falling clock edges
* each 1 mV decision follows a sample of the opposite sign
vx xgen 0 pwl(0 {-big} {tper+0.1n} {-big} {tper+0.3n} {od} {2*tper+0.1n} {od} {2*tper+0.3n} {big}
+ {3*tper+0.1n} {big} {3*tper+0.3n} {-od} {4*tper+0.1n} {-od} {4*tper+0.3n} {-big}
+ {5*tper+0.1n} {-big} {5*tper+0.3n} {od} {6*tper+0.1n} {od} {6*tper+0.3n} {big}
+ {7*tper+0.1n} {big} {7*tper+0.3n} {-od} {8*tper} {-od})

* fine inputs return to track 1 ns after each rising edge, to the level set by the threshold
vwin win 0 pulse(0 1 {tper/2+1n} 200p 200p {tper/2-1.2n} {tper})
bxfl xfl_g 0 v = v(xgen)*(1-v(win)) + {big}*v(win)
rxfl xfl_g xfl 500
cxfl xfl 0 1p
bxfh xfh_g 0 v = v(xgen)*(1-v(win)) - {big}*v(win)
rxfh xfh_g xfh 500
cxfh xfh 0 1p

* fine at tap -3 and tap 131
efpl vfpl_s fm3 xfl 0 0.5
rfpl vfpl_s vfpl 100
efnl vfnl_s f131 xfl 0 -0.5
rfnl vfnl_s vfnl 100
xfl vfpl vfnl fm3 f131 ck eqb speed qfl qbfl ibn vdda 0 comp_fine
efph vfph_s f131 xfh 0 0.5
rfph vfph_s vfph 100
efnh vfnh_s fm3 xfh 0 -0.5
rfnh vfnh_s vfnh 100
xfh vfph vfnh f131 fm3 ck eqb speed qfh qbfh ibn vdda 0 comp_fine

* merge inputs
cqfl qfl 0 5f
cqbfl qbfl 0 5f
cqfh qfh 0 5f
cqbfh qbfh 0 5f

* period for the control block
vper nper 0 {tper*1e9}
.tran 20p {8*tper} 0 0.5n

.control
save v(ck) v(qfl) v(qbfl) v(qfh) v(qbfh) v(nper) v(vdda) v(ckgen)
run
let per = v(nper)[0]*1e-9
let half = v(vdda)[0]/2
let ckh = vecmax(v(ckgen))/2
let worst_f = 0

* measured edges are the rising edges of periods 1 3 5 7
foreach k 1 3 5 7
  let t0 = ($k + 0.5)*per - 0.3n
  if ($k = 1) | ($k = 5)
    meas tran dfl trig v(ck) val=ckh td=t0 rise=1 targ v(qfl) val=half td=t0 rise=1
    meas tran dfh trig v(ck) val=ckh td=t0 rise=1 targ v(qfh) val=half td=t0 rise=1
  else
    meas tran dfl trig v(ck) val=ckh td=t0 rise=1 targ v(qbfl) val=half td=t0 rise=1
    meas tran dfh trig v(ck) val=ckh td=t0 rise=1 targ v(qbfh) val=half td=t0 rise=1
  end
  if dfl > worst_f
    let worst_f = dfl
  end
  if dfh > worst_f
    let worst_f = dfh
  end
end

* a wrong or missing decision lands in the next period, beyond this bound
if worst_f < per/2
  let decide_fine_ns = worst_f*1e9
  echo "decide_fine_ns = $&decide_fine_ns"
else
  echo "a 1 mV decision was wrong"
end
.endc
.end
