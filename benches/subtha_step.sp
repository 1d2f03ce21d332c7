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

* held samples from the front end: low end (sample 2), high end (3), zero (4)
vinp inp_s 0 pwl(0 0.3 29n 0.3 29.2n 0.05 41.5n 0.05 41.7n 0.55 54n 0.55 54.2n 0.3)
vinn inn_s 0 pwl(0 0.3 29n 0.3 29.2n 0.55 41.5n 0.55 41.7n 0.05 54n 0.05 54.2n 0.3)
rinp inp_s inp 100
rinn inn_s inn 100

xdut inp inn vcm trk ckc speed outp outn ibp vdda 0 subtha

* the fine bank and its references, switched as the coarse latches would switch them
vthc1 thc1 0 pwl(0n 0 48.25n 0 48.4n {vddd})
vthc2 thc2 0 pwl(0n 0 48.25n 0 48.4n {vddd})
vthc3 thc3 0 pwl(0n 0 48.25n 0 48.4n {vddd})
vthc4 thc4 0 pwl(0n 0 48.25n 0 48.4n {vddd})
vthc5 thc5 0 pwl(0n 0 48.25n 0 48.4n {vddd})
vthc6 thc6 0 pwl(0n 0 48.25n 0 48.4n {vddd})
vthc7 thc7 0 pwl(0n 0 48.25n 0 48.4n {vddd})
vthc8 thc8 0 pwl(0n 0 48.25n 0 48.4n {vddd})
vthc9 thc9 0 pwl(0n 0 48.25n 0 48.4n {vddd} 60.75n {vddd} 60.9n 0)
vthc10 thc10 0 pwl(0n 0 48.25n 0 48.4n {vddd} 60.75n {vddd} 60.9n 0)
vthc11 thc11 0 pwl(0n 0 48.25n 0 48.4n {vddd} 60.75n {vddd} 60.9n 0)
vthc12 thc12 0 pwl(0n 0 48.25n 0 48.4n {vddd} 60.75n {vddd} 60.9n 0)
vthc13 thc13 0 pwl(0n 0 48.25n 0 48.4n {vddd} 60.75n {vddd} 60.9n 0)
vthc14 thc14 0 pwl(0n 0 48.25n 0 48.4n {vddd} 60.75n {vddd} 60.9n 0)
vthc15 thc15 0 pwl(0n 0 48.25n 0 48.4n {vddd} 60.75n {vddd} 60.9n 0)
xref vreft vrefb thc1 thc2 thc3 thc4 thc5 thc6 thc7 thc8 thc9 thc10 thc11 thc12 thc13 thc14 thc15
+ rcp1 rcp2 rcp3 rcp4 rcp5 rcp6 rcp7 rcp8 rcp9 rcp10 rcp11 rcp12 rcp13 rcp14 rcp15
+ rcn1 rcn2 rcn3 rcn4 rcn5 rcn6 rcn7 rcn8 rcn9 rcn10 rcn11 rcn12 rcn13 rcn14 rcn15
+ rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11 rfp12 rfp13 rfp14 rfp15
+ rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15
+ ibp ibn speed vdda vddd 0 refladder
xfine outp outn rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11 rfp12 rfp13 rfp14 rfp15
+ rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15 ckf speed
+ thf1 thf2 thf3 thf4 thf5 thf6 thf7 thf8 thf9 thf10 thf11 thf12 thf13 thf14 thf15 ibn vdda 0 fine_bank

.control
save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(trk) v(ckf)
tran 0.25n 72n
let od = v(outp) - v(outn)
let gd = v(xdut.gp) - v(xdut.gn)
meas tran hold_low when v(trk)=0.9 fall=1 td=37n
meas tran hold_high when v(trk)=0.9 fall=1 td=49.5n
meas tran strobe_low when v(ckf)=0.9 rise=1 td=43n
meas tran strobe_high when v(ckf)=0.9 rise=1 td=55.5n
meas tran strobe_zero when v(ckf)=0.9 rise=1 td=68n
let at_low = hold_low + 5n
let at_high = hold_high + 5n
let before_low = strobe_low - 30p
let before_high = strobe_high - 30p
let before_zero = strobe_zero - 30p
meas tran low_5 find od at=at_low
meas tran high_5 find od at=at_high
meas tran low_end find od at=before_low
meas tran high_end find od at=before_high
meas tran zero_end find od at=before_zero
meas tran g_low find gd at=before_low
meas tran g_high find gd at=before_high
let settle_error_mv = 1000 * max(abs(low_5 - low_end), abs(high_5 - high_end))
let g = (g_high - g_low) / 1.0
let gain = (high_end - low_end) / 1.0
let offset_mv = 1000 * abs(zero_end)
echo "settle_error_mv = $&settle_error_mv"
echo "g = $&g"
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
.endc
.end
