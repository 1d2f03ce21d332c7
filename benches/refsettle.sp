refsettle: fine references after a sub-range jump 0 to 15 and back at 80 MS/s

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vreft_src vreft_s 0 0.5656
rreft vreft_s vreft 50
vrefb_src vrefb_s 0 0.0344
rrefb vrefb_s vrefb 50

* bias lines, fast mode
iibp ibp 0 5u
xmbp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
iibn vdda ibn 5u
xmbn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coarse outputs as from the sr latches: q2 at 2.5 ns, decision 0.5 ns later
vthc thc_s 0 pulse(0 {vdd} 3n 150p 150p 12.35n 100n)
rthc1 thc_s thc1 200
rthc2 thc_s thc2 200
rthc3 thc_s thc3 200
rthc4 thc_s thc4 200
rthc5 thc_s thc5 200
rthc6 thc_s thc6 200
rthc7 thc_s thc7 200
rthc8 thc_s thc8 200
rthc9 thc_s thc9 200
rthc10 thc_s thc10 200
rthc11 thc_s thc11 200
rthc12 thc_s thc12 200
rthc13 thc_s thc13 200
rthc14 thc_s thc14 200
rthc15 thc_s thc15 200

xdut vreft vrefb thc1 thc2 thc3 thc4 thc5 thc6 thc7 thc8
+ thc9 thc10 thc11 thc12 thc13 thc14 thc15 rcp1 rcp2 rcp3 rcp4 rcp5
+ rcp6 rcp7 rcp8 rcp9 rcp10 rcp11 rcp12 rcp13 rcp14 rcp15 rcn1 rcn2
+ rcn3 rcn4 rcn5 rcn6 rcn7 rcn8 rcn9 rcn10 rcn11 rcn12 rcn13 rcn14
+ rcn15 rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11
+ rfp12 rfp13 rfp14 rfp15 rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8
+ rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15 ibp ibn vdda vdda vddd 0
+ refladder

* one fine preamp reference input a line, a stand-in until comp_fine exists;
* the channel's bench loads the lines with the real fine bank
cfp1 rfp1 0 120f
cfn1 rfn1 0 120f
cfp2 rfp2 0 120f
cfn2 rfn2 0 120f
cfp3 rfp3 0 120f
cfn3 rfn3 0 120f
cfp4 rfp4 0 120f
cfn4 rfn4 0 120f
cfp5 rfp5 0 120f
cfn5 rfn5 0 120f
cfp6 rfp6 0 120f
cfn6 rfn6 0 120f
cfp7 rfp7 0 120f
cfn7 rfn7 0 120f
cfp8 rfp8 0 120f
cfn8 rfn8 0 120f
cfp9 rfp9 0 120f
cfn9 rfn9 0 120f
cfp10 rfp10 0 120f
cfn10 rfn10 0 120f
cfp11 rfp11 0 120f
cfn11 rfn11 0 120f
cfp12 rfp12 0 120f
cfn12 rfn12 0 120f
cfp13 rfp13 0 120f
cfn13 rfn13 0 120f
cfp14 rfp14 0 120f
cfn14 rfn14 0 120f
cfp15 rfp15 0 120f
cfn15 rfn15 0 120f
* coarse preamp reference inputs, stand-in
ccp1 rcp1 0 50f
ccn1 rcn1 0 50f
ccp2 rcp2 0 50f
ccn2 rcn2 0 50f
ccp3 rcp3 0 50f
ccn3 rcn3 0 50f
ccp4 rcp4 0 50f
ccn4 rcn4 0 50f
ccp5 rcp5 0 50f
ccn5 rcn5 0 50f
ccp6 rcp6 0 50f
ccn6 rcn6 0 50f
ccp7 rcp7 0 50f
ccn7 rcn7 0 50f
ccp8 rcp8 0 50f
ccn8 rcn8 0 50f
ccp9 rcp9 0 50f
ccn9 rcn9 0 50f
ccp10 rcp10 0 50f
ccn10 rcn10 0 50f
ccp11 rcp11 0 50f
ccn11 rcn11 0 50f
ccp12 rcp12 0 50f
ccn12 rcn12 0 50f
ccp13 rcp13 0 50f
ccn13 rcn13 0 50f
ccp14 rcp14 0 50f
ccn14 rcn14 0 50f
ccp15 rcp15 0 50f
ccn15 rcn15 0 50f

.option num_threads=1 noinit

.control
save v(rfp1) v(rfp2) v(rfp3) v(rfp4) v(rfp5) v(rfp6) v(rfp7) v(rfp8)
save v(rfp9) v(rfp10) v(rfp11) v(rfp12) v(rfp13) v(rfp14) v(rfp15) v(rfn1)
save v(rfn2) v(rfn3) v(rfn4) v(rfn5) v(rfn6) v(rfn7) v(rfn8) v(rfn9)
save v(rfn10) v(rfn11) v(rfn12) v(rfn13) v(rfn14) v(rfn15) v(xdut.tap_m3) v(xdut.tap_m2)
save v(xdut.tap_m1) v(xdut.tap_0) v(xdut.tap_1) v(xdut.tap_2) v(xdut.tap_3) v(xdut.tap_4) v(xdut.tap_5) v(xdut.tap_6)
save v(xdut.tap_7) v(rcp1) v(xdut.tap_9) v(xdut.tap_10) v(xdut.tap_11) v(xdut.tap_117) v(xdut.tap_118) v(xdut.tap_119)
save v(rcp15) v(xdut.tap_121) v(xdut.tap_122) v(xdut.tap_123) v(xdut.tap_124) v(xdut.tap_125) v(xdut.tap_126) v(xdut.tap_127)
save v(xdut.tap_128) v(xdut.tap_129) v(xdut.tap_130) v(xdut.tap_131)
tran 25p 24.55n
let up = 0
let down = 0
* sub-range 15, strobe at 11.875 ns
meas tran rfp1_a find v(rfp1) at=11.875n
let e = abs(rfp1_a - v(xdut.tap_117)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn1_a find v(rfn1) at=11.875n
let e = abs(rfn1_a - v(xdut.tap_11)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp2_a find v(rfp2) at=11.875n
let e = abs(rfp2_a - v(xdut.tap_118)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn2_a find v(rfn2) at=11.875n
let e = abs(rfn2_a - v(xdut.tap_10)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp3_a find v(rfp3) at=11.875n
let e = abs(rfp3_a - v(xdut.tap_119)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn3_a find v(rfn3) at=11.875n
let e = abs(rfn3_a - v(xdut.tap_9)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp4_a find v(rfp4) at=11.875n
let e = abs(rfp4_a - v(rcp15)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn4_a find v(rfn4) at=11.875n
let e = abs(rfn4_a - v(rcp1)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp5_a find v(rfp5) at=11.875n
let e = abs(rfp5_a - v(xdut.tap_121)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn5_a find v(rfn5) at=11.875n
let e = abs(rfn5_a - v(xdut.tap_7)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp6_a find v(rfp6) at=11.875n
let e = abs(rfp6_a - v(xdut.tap_122)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn6_a find v(rfn6) at=11.875n
let e = abs(rfn6_a - v(xdut.tap_6)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp7_a find v(rfp7) at=11.875n
let e = abs(rfp7_a - v(xdut.tap_123)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn7_a find v(rfn7) at=11.875n
let e = abs(rfn7_a - v(xdut.tap_5)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp8_a find v(rfp8) at=11.875n
let e = abs(rfp8_a - v(xdut.tap_124)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn8_a find v(rfn8) at=11.875n
let e = abs(rfn8_a - v(xdut.tap_4)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp9_a find v(rfp9) at=11.875n
let e = abs(rfp9_a - v(xdut.tap_125)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn9_a find v(rfn9) at=11.875n
let e = abs(rfn9_a - v(xdut.tap_3)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp10_a find v(rfp10) at=11.875n
let e = abs(rfp10_a - v(xdut.tap_126)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn10_a find v(rfn10) at=11.875n
let e = abs(rfn10_a - v(xdut.tap_2)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp11_a find v(rfp11) at=11.875n
let e = abs(rfp11_a - v(xdut.tap_127)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn11_a find v(rfn11) at=11.875n
let e = abs(rfn11_a - v(xdut.tap_1)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp12_a find v(rfp12) at=11.875n
let e = abs(rfp12_a - v(xdut.tap_128)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn12_a find v(rfn12) at=11.875n
let e = abs(rfn12_a - v(xdut.tap_0)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp13_a find v(rfp13) at=11.875n
let e = abs(rfp13_a - v(xdut.tap_129)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn13_a find v(rfn13) at=11.875n
let e = abs(rfn13_a - v(xdut.tap_m1)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp14_a find v(rfp14) at=11.875n
let e = abs(rfp14_a - v(xdut.tap_130)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn14_a find v(rfn14) at=11.875n
let e = abs(rfn14_a - v(xdut.tap_m2)[0])
let up = up + (e - up) * (e gt up)
meas tran rfp15_a find v(rfp15) at=11.875n
let e = abs(rfp15_a - v(xdut.tap_131)[0])
let up = up + (e - up) * (e gt up)
meas tran rfn15_a find v(rfn15) at=11.875n
let e = abs(rfn15_a - v(xdut.tap_m3)[0])
let up = up + (e - up) * (e gt up)
* back to sub-range 0, strobe at 24.375 ns
meas tran rfp1_b find v(rfp1) at=24.375n
let e = abs(rfp1_b - v(xdut.tap_m3)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn1_b find v(rfn1) at=24.375n
let e = abs(rfn1_b - v(xdut.tap_131)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp2_b find v(rfp2) at=24.375n
let e = abs(rfp2_b - v(xdut.tap_m2)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn2_b find v(rfn2) at=24.375n
let e = abs(rfn2_b - v(xdut.tap_130)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp3_b find v(rfp3) at=24.375n
let e = abs(rfp3_b - v(xdut.tap_m1)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn3_b find v(rfn3) at=24.375n
let e = abs(rfn3_b - v(xdut.tap_129)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp4_b find v(rfp4) at=24.375n
let e = abs(rfp4_b - v(xdut.tap_0)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn4_b find v(rfn4) at=24.375n
let e = abs(rfn4_b - v(xdut.tap_128)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp5_b find v(rfp5) at=24.375n
let e = abs(rfp5_b - v(xdut.tap_1)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn5_b find v(rfn5) at=24.375n
let e = abs(rfn5_b - v(xdut.tap_127)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp6_b find v(rfp6) at=24.375n
let e = abs(rfp6_b - v(xdut.tap_2)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn6_b find v(rfn6) at=24.375n
let e = abs(rfn6_b - v(xdut.tap_126)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp7_b find v(rfp7) at=24.375n
let e = abs(rfp7_b - v(xdut.tap_3)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn7_b find v(rfn7) at=24.375n
let e = abs(rfn7_b - v(xdut.tap_125)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp8_b find v(rfp8) at=24.375n
let e = abs(rfp8_b - v(xdut.tap_4)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn8_b find v(rfn8) at=24.375n
let e = abs(rfn8_b - v(xdut.tap_124)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp9_b find v(rfp9) at=24.375n
let e = abs(rfp9_b - v(xdut.tap_5)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn9_b find v(rfn9) at=24.375n
let e = abs(rfn9_b - v(xdut.tap_123)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp10_b find v(rfp10) at=24.375n
let e = abs(rfp10_b - v(xdut.tap_6)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn10_b find v(rfn10) at=24.375n
let e = abs(rfn10_b - v(xdut.tap_122)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp11_b find v(rfp11) at=24.375n
let e = abs(rfp11_b - v(xdut.tap_7)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn11_b find v(rfn11) at=24.375n
let e = abs(rfn11_b - v(xdut.tap_121)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp12_b find v(rfp12) at=24.375n
let e = abs(rfp12_b - v(rcp1)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn12_b find v(rfn12) at=24.375n
let e = abs(rfn12_b - v(rcp15)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp13_b find v(rfp13) at=24.375n
let e = abs(rfp13_b - v(xdut.tap_9)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn13_b find v(rfn13) at=24.375n
let e = abs(rfn13_b - v(xdut.tap_119)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp14_b find v(rfp14) at=24.375n
let e = abs(rfp14_b - v(xdut.tap_10)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn14_b find v(rfn14) at=24.375n
let e = abs(rfn14_b - v(xdut.tap_118)[0])
let down = down + (e - down) * (e gt down)
meas tran rfp15_b find v(rfp15) at=24.375n
let e = abs(rfp15_b - v(xdut.tap_11)[0])
let down = down + (e - down) * (e gt down)
meas tran rfn15_b find v(rfn15) at=24.375n
let e = abs(rfn15_b - v(xdut.tap_117)[0])
let down = down + (e - down) * (e gt down)
let residual_up_mv = up * 1000
let residual_down_mv = down * 1000
let residual_mv = residual_up_mv + (residual_down_mv - residual_up_mv) * (down gt up)
print residual_up_mv residual_down_mv residual_mv
.endc

.end
