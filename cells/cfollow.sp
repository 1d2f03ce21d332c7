.subckt cfollow INP INN SPEED OUTP OUTN IBP VDDA VSS

* positive side
xfollowp VSS INP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt w=156.8 l=0.7 nf=14 ad=45.47 as=45.47 pd=321.7 ps=321.7 ; channel density 2.23 uA/um; 14 fingers to settle 2 pF of coarse bank by q2
xsourcep OUTP IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=350 l=1 nf=70 ad=101.5 as=101.5 pd=740.6 ps=740.6 ; 70 units, 350 uA
cw_outp OUTP VSS 30f ; estimated wire load

* negative side
xfollown VSS INN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt w=156.8 l=0.7 nf=14 ad=45.47 as=45.47 pd=321.7 ps=321.7
xsourcen OUTN IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=350 l=1 nf=70 ad=101.5 as=101.5 pd=740.6 ps=740.6
cw_outn OUTN VSS 30f ; estimated wire load
.ends cfollow
