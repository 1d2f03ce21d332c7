.subckt subtha INP INN VCM TRK CKC SPEED OUTP OUTN IBP VDDA VSS

* outp side, sampled from INN
xinputp INN sample bp VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8 ; about 10 ohm, small beside the 100 ohm source
xcapp0 gp bp sky130_fd_pr__cap_mim_m3_1 w=25 l=24 ; 2 x 1.2 pF, g against acquisition at ss and ff
xcapp1 gp bp sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xclampp gp clamp VCM VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 ; lvt, about 11 fF on the gate against 60 to 80 ohm in the charging loop
xholdp bp hold VCM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; drives only the gate side, 20 ps
xfollowp VSS gp OUTP OUTP sky130_fd_pr__pfet_01v8_lvt w=224 l=0.7 nf=20 ad=64.96 as=64.96 pd=459.6 ps=459.6 ; channel density 2.23 uA/um; 20 fingers to settle 1.6 pF in 5 ns
xsourcep OUTP IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058 ; 100 units, 500 uA
cw_gp gp VSS 5f ; estimated wire load
cw_outp OUTP VSS 30f ; estimated wire load

* outn side, sampled from INP
xinputn INP sample bn VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcapn0 gn bn sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xcapn1 gn bn sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xclampn gn clamp VCM VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xholdn bn hold VCM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollown VSS gn OUTN OUTN sky130_fd_pr__pfet_01v8_lvt w=224 l=0.7 nf=20 ad=64.96 as=64.96 pd=459.6 ps=459.6
xsourcen OUTN IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=500 l=1 nf=100 ad=145 as=145 pd=1058 ps=1058
cw_gn gn VSS 5f ; estimated wire load
cw_outn OUTN VSS 30f ; estimated wire load

* clamp delay
xtrkdriven trkdrive TRK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrkdrivep trkdrive TRK VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrkres trkdrive trkslow VSS sky130_fd_pr__res_high_po_0p35 l=7.2 ; 7 kohm with 98 fF, 1.0 ns to the clamp at tt
xtrkcap trkslow VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xtrkdelayn trkdelayed trkslow VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xtrkdelayp trkdelayed trkslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* clamp drive, opens straight from the falling TRK
xclampna clampn TRK clampstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampnb clampstack trkdelayed VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamppa clampn TRK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclamppb clampn trkdelayed VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclampdn clamp clampn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two clamp gates, about 30 fF
xclampdp clamp clampn VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sample delay
xckcdriven ckcdrive CKC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckcdrivep ckcdrive CKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckcres ckcdrive ckcslow VSS sky130_fd_pr__res_high_po_0p35 l=1 ; with 18 fF and six gates, 0.4 ns to the hold switch at tt
xckccap ckcslow VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xckcdelayn ckcdelayed ckcslow VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xckcdelayp ckcdelayed ckcslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* sample request
xrequestna requestn TRK requeststack VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrequestnb requeststack ckcdelayed VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrequestpa requestn TRK VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrequestpb requestn ckcdelayed VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrequestin request requestn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrequestip request requestn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input switch drive, waits for the hold switch to open
xsamplegatena samplegate requestn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplegatenb samplegate hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplegatepa samplegate requestn samplegatestack VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsamplegatepb samplegatestack hold VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsampleen sampleb samplegate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsampleep sampleb samplegate VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsampledn sample sampleb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 200 fF of input switch gates
xsampledp sample sampleb VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* hold switch drive, waits for the input switch to open
xholdgatena holdgate request VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xholdgatenb holdgate sample VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xholdgatepa holdgate request holdgatestack VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xholdgatepb holdgatestack sample VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xholdbn holdb holdgate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdbp holdb holdgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholddn hold holdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholddp hold holdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output equalizer: shorts the outputs while C_H acquires and until the clamp has opened,
* because the fine references switch then and kick the outputs through the fine preamps,
* and a differential kick at the sampling instant is stored on the gates through Cgs
xshortn OUTP holdbar OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; about 30 ohm against 2/gm of 500 ohm
xshortp OUTP hold OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xholdbarn holdbar hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdbarp holdbar hold VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends subtha
