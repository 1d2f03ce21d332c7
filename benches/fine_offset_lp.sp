comp_fine offset at its lowest reference tap, low-power mode
.option num_threads=1
.param speed=0
.param unit={5u*(0.25+0.75*speed)}
.param fingers={3+9*speed}
.param tper={12.5n/(0.25+0.75*speed)}
.param span=12m
.param nramp=240
.param tstart={4*tper}
.param tend={(4+nramp)*tper}

vdda vdda 0 {vdd}
vspeed speed 0 {speed*vdd}

* bias lines
ibp ibp 0 {unit}
xbiasp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibn vdda ibn {unit}
xbiasn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap followers, tap -3 to vrp and tap 131 to vrn
* a quarter of the fingers conduct in low-power mode, as in the real followers, so the
* shift is the same in both modes
.subckt tapfollower in out ibp vdda
xsrc out ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfol 0 in out out sky130_fd_pr__pfet_01v8_lvt w={11.2*fingers} l=0.7 nf={fingers}
+ ad={3.248*fingers} as={3.248*fingers} pd={22.98*fingers} ps={22.98*fingers}
.ends
vtm3 tm3 0 0.038306
vt131 t131 0 0.561716
xfm3 tm3 vrp ibp vdda tapfollower
xf131 t131 vrn ibp vdda tapfollower

* differential ramp, half on each side, held at both ends
vx x 0 pwl(0 {-span} {tstart} {-span} {tend} {span} {tend+3*tper} {span})
evip vip_s vrp x 0 0.5
rvip vip_s vip 100
evin vin_s vrn x 0 -0.5
rvin vin_s vin 100

* clock at the sample rate, 150 ps edges
vck ckgen 0 pulse(0 {vddd} {tper/2-75p} 150p 150p {tper/2-150p} {tper})
rck ckgen ckf 100

* equalizer, low for the quarter period after each falling clock edge, with the delay and
* edges of the bank's gate at ss, -40 C
veqb eqb_s 0 pulse({vddd} 0 {tper-0.12n} 1.2n 1.2n {tper/4-1.2n} {tper})
reqb eqb_s eqb 100

xdut vip vin vrp vrn ckf eqb speed q qb ibn vdda 0 comp_fine
cq q 0 5f
cqb qb 0 5f

* timing and ramp values for the control block
vper nper 0 {tper*1e9}
vspan nspan 0 {span*1e3}
vtst ntstart 0 {tstart*1e9}
vtnd ntend 0 {tend*1e9}
.tran 20p {tend+3*tper} 0 0.5n

.control
save v(q) v(vdda) v(nper) v(nspan) v(ntstart) v(ntend)
run
let per = v(nper)[0]
let span = v(nspan)[0]
let tst = v(ntstart)[0]
let tnd = v(ntend)[0]
let half = v(vdda)[0]/2
let tmeas = tst*1e-9

* first high decision after the ramp starts, taken at the last rising clock edge before it
meas tran tq when v(q)=half rise=1 td=tmeas
let edge = floor((tq*1e9 - per/2)/per)*per + per/2
let slope = 2*span/(tnd - tst)
let trip = -span + slope*(edge - tst) - slope*per/2
let offset_mv = floor(100*trip + 0.5)/100
echo "offset_mv = $&offset_mv"
.endc
.end
