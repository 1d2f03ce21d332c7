comparator input charge and reference kick for a 250 mV step on vip
.option num_threads=1
.param speed=1
.param unit={5u*(0.25+0.75*speed)}
.param fingers={3+9*speed}
.param step=0.25

vdda vdda 0 {vdd}
vspeed speed 0 {speed*vdd}

* bias lines
ibp ibp 0 {unit}
xbiasp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibn vdda ibn {unit}
xbiasn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap followers, a quarter of the fingers in low-power mode
.subckt tapfollower in out ibp vdda
xsrc out ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfol 0 in out out sky130_fd_pr__pfet_01v8_lvt w={11.2*fingers} l=0.7 nf={fingers}
+ ad={3.248*fingers} as={3.248*fingers} pd={22.98*fingers} ps={22.98*fingers}
.ends

* tap 64 on every reference, separate followers for each comparator
vt64 t64 0 0.284384
xffp t64 ffp ibp vdda tapfollower
xffn t64 ffn ibp vdda tapfollower
xfcp t64 fcp ibp vdda tapfollower
xfcn t64 fcn ibp vdda tapfollower

* steps of +-250 mV on vip at 5 ns and 25 ns, back at 15 ns and 35 ns
vx x 0 dc 0 ac 1 pwl(0 0 5n 0 5.2n {step} 15n {step} 15.2n 0 25n 0 25.2n {-step} 35n {-step} 35.2n 0)

* ammeters at the pins
vafrp ffp frp 0
vafrn ffn frn 0
vafip fip_m fip 0
efip fip_s ffp x 0 1
rfip fip_s fip_m 100
rfin ffn fin 100
vacip cip_m cip 0
ecip cip_s fcp x 0 1
rcip cip_s cip_m 100
rcin fcn cin 100

* clocks held low, latches in reset
vck ck_s 0 0
rck ck_s ck 100

xfine fip fin frp frn ck vdda speed fq fqb ibn vdda 0 comp_fine
xcoarse cip cin fcp fcn ck speed cq cqb ibn vdda 0 comp_coarse
cfq fq 0 5f
cfqb fqb 0 5f
ccq cq 0 5f
ccqb cqb 0 5f

.control
save i(vafrp) i(vafip) i(vacip)
ac lin 1 10meg 10meg
let cin_fine_ff = 1e15*imag(i(vafip))/(2*pi*10e6)
let cin_coarse_ff = 1e15*imag(i(vacip))/(2*pi*10e6)
echo "cin_fine_ff = $&cin_fine_ff"
echo "cin_coarse_ff = $&cin_coarse_ff"

tran 10p 45n 0 20p
let qrp = integ(i(vafrp))
let qip = integ(i(vafip))
let qcip = integ(i(vacip))
meas tran qrp0 find qrp at=4.9n
meas tran qrp1 find qrp at=6.2n
meas tran qrp10 find qrp at=14.9n
meas tran qrp2 find qrp at=24.9n
meas tran qrp3 find qrp at=26.2n
meas tran qrp30 find qrp at=34.9n
meas tran qip0 find qip at=4.9n
meas tran qip10 find qip at=14.9n
meas tran qcip0 find qcip at=4.9n
meas tran qcip10 find qcip at=14.9n
let kick_up_1ns_fc = 1e15*(qrp1 - qrp0)
let kick_up_fc = 1e15*(qrp10 - qrp0)
let kick_down_1ns_fc = 1e15*(qrp3 - qrp2)
let kick_down_fc = 1e15*(qrp30 - qrp2)
let qin_fine_fc = 1e15*(qip10 - qip0)
let qin_coarse_fc = 1e15*(qcip10 - qcip0)
echo "kick_up_1ns_fc = $&kick_up_1ns_fc"
echo "kick_up_fc = $&kick_up_fc"
echo "kick_down_1ns_fc = $&kick_down_1ns_fc"
echo "kick_down_fc = $&kick_down_fc"
echo "qin_fine_fc = $&qin_fine_fc"
echo "qin_coarse_fc = $&qin_coarse_fc"
.endc
.end
