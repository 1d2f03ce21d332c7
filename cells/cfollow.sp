.subckt cfollow INP INN SPEED OUTP OUTN IBP VDDA VSS

* positive side
* follower in two halves, one of them off in low-power mode
xfollowp0 VSS INP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt w=67.2 l=0.7 nf=6 ad=19.49 as=19.49 pd=137.9 ps=137.9
xfollowp1 dp1 INP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt w=67.2 l=0.7 nf=6 ad=19.49 as=19.49 pd=137.9 ps=137.9
xspeedp1 dp1 SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xsourcep OUTP IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=210 l=1 nf=42 ad=60.9 as=60.9 pd=444.36 ps=444.36
xhelpp OUTP hp VDDA VDDA sky130_fd_pr__pfet_01v8 w=90 l=1 nf=18 ad=26.1 as=26.1 pd=190.44 ps=190.44
cw_outp OUTP VSS 30f ; estimated wire load

* negative side
* follower in two halves, one of them off in low-power mode
xfollown0 VSS INN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt w=67.2 l=0.7 nf=6 ad=19.49 as=19.49 pd=137.9 ps=137.9
xfollown1 dn1 INN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt w=67.2 l=0.7 nf=6 ad=19.49 as=19.49 pd=137.9 ps=137.9
xspeedn1 dn1 SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xsourcen OUTN IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=210 l=1 nf=42 ad=60.9 as=60.9 pd=444.36 ps=444.36
xhelpn OUTN hn VDDA VDDA sky130_fd_pr__pfet_01v8 w=90 l=1 nf=18 ad=26.1 as=26.1 pd=190.44 ps=190.44
cw_outn OUTN VSS 30f ; estimated wire load

* slew help
* 18 of each side's 60 source units take their gate from IBP through 550 ohm and from the
* opposite input through about 1 pF. A falling INN then turns the outp units on harder while
* outp rises, the side whose follower is cut off and would slew on its source alone. The two
* gates swing in opposite directions for a differential step, so no net charge reaches IBP,
* and they are back at the IBP level within 0.8 ns.
xhelpcp INN hp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhelprp hp IBP VSS sky130_fd_pr__res_high_po_1p41 l=1.2
xhelpcn INP hn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhelprn hn IBP VSS sky130_fd_pr__res_high_po_1p41 l=1.2
.ends cfollow
