.subckt comp_fine VIP VIN VRP VRN CKF EQB SPEED Q QB IBN VDDA VSS

* preamp tails, 6 units each for 30 uA
xtaila ta IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailb tb IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pairs
* 36 um2 sets the offset, w/l 44 leaves 100 mV on the tail at tap -4 (ff)
xinap cn VIP ta VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xinar cp VRP ta VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xinbn cp VIN tb VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xinbr cn VRN tb VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* end fingers of the two input rows, shorted to their tails
xdummya ta ta ta VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.9 m=2
xdummyb tb tb tb VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.9 m=2

* cascodes, gate on vdda
* lvt keeps cn and cp high enough for the pair at tap 132 (ss)
xcasn outn VDDA cn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcasp outp VDDA cp VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* loads, 16.7 kohm with the switch for a 0.5 V drop
* folded in three and four segments; each segment adds its own end resistance, so the
* lengths are 67.08 and 86.02 um in all, which keeps the resistance of 69.3 and 88.4 um strips
xloadn1 outn loadn1 VSS sky130_fd_pr__res_high_po_1p41 l=22.36
xloadn2 loadn1 loadn2 VSS sky130_fd_pr__res_high_po_1p41 l=22.36
xloadn3 loadn2 midn VSS sky130_fd_pr__res_high_po_1p41 l=22.36
xloadp1 outp loadp1 VSS sky130_fd_pr__res_high_po_1p41 l=22.36
xloadp2 loadp1 loadp2 VSS sky130_fd_pr__res_high_po_1p41 l=22.36
xloadp3 loadp2 midp VSS sky130_fd_pr__res_high_po_1p41 l=22.36

* low-power segments, shorted in fast mode
* the load grows 3.5 times rather than 4, which keeps the fast-mode gain at the pair's
* higher gm/id; four times left the coarse outputs too slow to recover from a
* full-scale sample at ss
xsegn1 midn segn1 VSS sky130_fd_pr__res_high_po_0p69 l=21.505
xsegn2 segn1 segn2 VSS sky130_fd_pr__res_high_po_0p69 l=21.505
xsegn3 segn2 segn3 VSS sky130_fd_pr__res_high_po_0p69 l=21.505
xsegn4 segn3 VDDA VSS sky130_fd_pr__res_high_po_0p69 l=21.505
xsegp1 midp segp1 VSS sky130_fd_pr__res_high_po_0p69 l=21.505
xsegp2 segp1 segp2 VSS sky130_fd_pr__res_high_po_0p69 l=21.505
xsegp3 segp2 segp3 VSS sky130_fd_pr__res_high_po_0p69 l=21.505
xsegp4 segp3 VDDA VSS sky130_fd_pr__res_high_po_0p69 l=21.505
xshortn midn offn VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xshortp midp offp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch drivers, one a side
* with one gate line for both switches, half the mismatch runs stopped at the first
* time step
xoffnn offn SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffnp offn SPEED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffpn offp SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffpp offp SPEED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output caps, so the latch inputs take less of the signal at the strobe
xcapn outn VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcapp outp VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* equalizer, on for the quarter period after the latch resets
* clears the last sample's overdrive and the reset kick, which otherwise decided
* 1 mV wrong after 250 mV of the other sign at ss, 85 C
xeq outn EQB outp VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strongarm
xsatail tail CKF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inputs, standard vt for its matching
xsainp dp outp tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsainn dn outn tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsanp lp ln dp VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsann ln lp dn VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsapp lp ln VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsapn ln lp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resets, long and weak so their mismatch is not felt at ff
xrslp lp CKF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsln ln CKF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsdp dp CKF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsdn dn CKF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* the latch nodes must not see the sr latch state, which biases the decision
xbfpp sp lp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbfpn sp lp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbfnp sn ln VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbfnn sn ln VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nor sr latch
xqp1 qa sn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp2 Q QB qa VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn1 Q sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqbp1 qba sp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbp2 QB Q qba VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbn1 QB sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqbn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comp_fine
