.subckt subtha INP INN VCM TRK CKC SPEED OUTP OUTN IBP VDDA VSS

* outp side, sampled from INN
xinputp INN sample bp VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3
xcapp0 gp bp sky130_fd_pr__cap_mim_m3_1 w=27 l=26
xcapp1 gp bp sky130_fd_pr__cap_mim_m3_1 w=27 l=26
xclampp gp clamp VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; common mode only
xholdp bp hold VCM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* follower in two halves, one of them off in low-power mode
xfollowp0 VSS gp OUTP OUTP sky130_fd_pr__pfet_01v8_lvt w=112 l=0.7 nf=10 ad=32.48 as=32.48 pd=229.8 ps=229.8
xfollowp1 dp1 gp OUTP OUTP sky130_fd_pr__pfet_01v8_lvt w=112 l=0.7 nf=10 ad=32.48 as=32.48 pd=229.8 ps=229.8
xspeedp1 dp1 SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsourcep OUTP IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058

* outn side, sampled from INP
xinputn INP sample bn VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3
xcapn0 gn bn sky130_fd_pr__cap_mim_m3_1 w=27 l=26
xcapn1 gn bn sky130_fd_pr__cap_mim_m3_1 w=27 l=26
xclampn gn clamp VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdn bn hold VCM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* follower in two halves, one of them off in low-power mode
xfollown0 VSS gn OUTN OUTN sky130_fd_pr__pfet_01v8_lvt w=112 l=0.7 nf=10 ad=32.48 as=32.48 pd=229.8 ps=229.8
xfollown1 dn1 gn OUTN OUTN sky130_fd_pr__pfet_01v8_lvt w=112 l=0.7 nf=10 ad=32.48 as=32.48 pd=229.8 ps=229.8
xspeedn1 dn1 SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsourcen OUTN IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058

* clamp between the gates
* the charging loop runs through both hold capacitors and sees half of this switch, so it
* is narrower, with less junction on each gate, than one clamp a side to VCM
xclampd gp clamp gn VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16

* acquisition delay after ckc
* gate stages only, so that it follows the coarse latches over the corners
xckcn1 ckcd1 CKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckcp1 ckcd1 CKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckcn2 ckcd2 ckcd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckcp2 ckcd2 ckcd1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckcn3 ckcdelayedb ckcd2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckcp3 ckcdelayedb ckcd2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* the clamp's copy, two stages later to match the input switch drive
xckcn4 ckcd4 ckcdelayedb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckcp4 ckcd4 ckcdelayedb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckcn5 ckcd5 ckcd4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckcp5 ckcd5 ckcd4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckcn6 ckcd6 ckcd5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckcp6 ckcd6 ckcd5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckcn7 ckclateb ckcd6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckcp7 ckclateb ckcd6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trk complement
* the strong pull-up puts the threshold above half supply, so the falling trk is seen early
xtrkbn trkb TRK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrkbp trkb TRK VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clamp drive
xclampna clamp trkb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclampnb clamp ckclateb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclamppa clampstack trkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclamppb clamp ckclateb clampstack VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input switch drive, two stages behind the clamp
xstartna start trkb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstartnb start ckcdelayedb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstartpa startstack trkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstartpb start ckcdelayedb startstack VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsamplebn sampleb start VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsamplebp sampleb start VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsampledn sample sampleb VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsampledp sample sampleb VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* hold switch drive
* the hold switch closes one stage after the clamp opens and one before the input switch
* opens. The overlap pulls INP toward VCM for a stage while the gates already float and
* the coarse bank has decided, and it saves a stage of the hold settling.
xholddn hold start VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xholddp hold start VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output equalizer, on while the clamp is closed
* a differential kick on the outputs at the sampling instant would be stored on the gates
xequalp OUTP equalb OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xequalbn equalb start VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xequalbp equalb start VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* settling boost, fast mode only
* a pmos pulls each output up for about a nanosecond after the hold edge. The rising output
* would slew on its current source alone, and the falling one sinks the surplus quickly
* through its follower. The pulse carries about 0.6 pC a side, 50 uA at 80 MS/s.
xpulsedn pulsed trkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulsedp pulsed trkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulseres pulsed pulseslow VSS sky130_fd_pr__res_high_po_0p35 l=14
xpulsecap pulseslow VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xpulsebn pulselateb pulseslow VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpulsebp pulselateb pulseslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpulseln pulselate pulselateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpulselp pulselate pulselateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xboostna boostb trkb booststack1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xboostnb booststack1 pulselate booststack2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xboostnc booststack2 SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xboostpa boostb trkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostpb boostb pulselate VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostpc boostb SPEED VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostp OUTP boostb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xboostn OUTN boostb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
.ends subtha
