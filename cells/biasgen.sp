.subckt biasgen SPEED IBP IBN VDDA VSS

* speed decode
xspi spdb SPEED VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsni spdb SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror of the core, 20 uA at gm/id 10.6
xmp1 p1 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp1c vnc vpc p1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 p2 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2c vp vpc p2 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gate drops, i*r about 0.25 V above vdsat
xrn vnc vn VSS sky130_fd_pr__res_high_po_0p35 l=13
xrp vp vpc VSS sky130_fd_pr__res_high_po_0p35 l=13

* nmos core, k = 4, gm/id about 15 in the unit device
xmn1c vn vnc n1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn1 n1 vn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2c vpc vnc n2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2a n2 vn ns VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2b n2 vn ns VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2d n2 vn ns VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2e n2 vn ns VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* gm-setting resistor; the square law asks 3.3 kohm, but the core sits in moderate
* inversion, so it was shortened at tt until a unit carried 5 uA
xrs ns VSS VSS sky130_fd_pr__res_high_po_0p35 l=2.4

* start-up: pulls vp down while vn is low
xsu1 su spdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 su vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu3 vp su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast core off at low speed
* its gates are pulled to the rails and its start-up is held off, so it and the legs it feeds
* carry no current; in fast mode these switches are off and the core is as before. Each
* start-up's weak pull-up is on only in its own mode.
xoffvp vp SPEED VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvn vn spdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsu su spdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-power core, a quarter of the fast core at the same current densities
* each resistor is four of the fast core's in series, so vpl, vpcl and vnl sit where vp, vpc
* and vn do. The narrow devices conduct more at the same gate voltage, so the gm resistors
* and the ibp leg were lengthened at tt until both lines carried a quarter of fast mode.
xmp1l p1l vpl VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1lc vncl vpcl p1l VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2l p2l vpl VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2lc vpl vpcl p2l VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrnl1 vncl rnl1 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrnl2 rnl1 rnl2 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrnl3 rnl2 rnl3 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrnl4 rnl3 vnl VSS sky130_fd_pr__res_high_po_0p35 l=13
xrpl1 vpl rpl1 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrpl2 rpl1 rpl2 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrpl3 rpl2 rpl3 VSS sky130_fd_pr__res_high_po_0p35 l=13
xrpl4 rpl3 vpcl VSS sky130_fd_pr__res_high_po_0p35 l=13
xmn1lc vnl vncl n1l VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1l n1l vnl VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2lc vpcl vncl n2l VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2la n2l vnl nsl VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2lb n2l vnl nsl VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2ld n2l vnl nsl VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2le n2l vnl nsl VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrsl1 nsl rsl1 VSS sky130_fd_pr__res_high_po_0p35 l=2.46
xrsl2 rsl1 rsl2 VSS sky130_fd_pr__res_high_po_0p35 l=2.46
xrsl3 rsl2 rsl3 VSS sky130_fd_pr__res_high_po_0p35 l=2.46
xrsl4 rsl3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=2.46

* the quarter core's gates are four times softer; these give them about the fast core's
* gate capacitance
xdecpl vpl VDDA sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xdecnl vnl VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* its start-up
xsu1l sul SPEED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2l sul vnl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu3l vpl sul VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-power core off in fast mode
xoffvpl vpl spdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvnl vnl SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsul sul SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ibn master: 8 nmos units, fed by four 10 uA legs from the fast core, or by one from the
* low-power core
xbn IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln0 ln0 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xln0c ls0 vpc ln0 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xln0s IBN VSS ls0 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 ln1 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xln1c ls1 vpc ln1 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xln1s IBN spdb ls1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 ln2 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xln2c ls2 vpc ln2 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xln2s IBN spdb ls2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln3 ln3 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xln3c ls3 vpc ln3 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xln3s IBN spdb ls3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln4 ln4 vpl VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln4c ls4 vpcl ln4 VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xln4s IBN SPEED ls4 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ibp master: 16 pmos units, fed by four 20 uA legs from the fast core, or by one from the
* low-power core; no cascode, ibp leaves too little room
* 16 units rather than 8 so the line's 9 pF settles within the start-up time at low speed
xbp IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlp0 lp0 vn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlp0s IBP VDDA lp0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp1 lp1 vn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlp1s IBP SPEED lp1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2 lp2 vn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlp2s IBP SPEED lp2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp3 lp3 vn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlp3s IBP SPEED lp3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp4 lp4 vnl VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1.125 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp4s IBP spdb lp4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load
cwp vp VSS 20f
cwn vn VSS 20f
cwpl vpl VSS 20f
cwnl vnl VSS 20f
.ends biasgen
