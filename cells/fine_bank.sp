.subckt fine_bank VIP VIN RFP1 RFP2 RFP3 RFP4 RFP5 RFP6 RFP7 RFP8 RFP9 RFP10 RFP11 RFP12 RFP13 RFP14 RFP15
+ RFN1 RFN2 RFN3 RFN4 RFN5 RFN6 RFN7 RFN8 RFN9 RFN10 RFN11 RFN12 RFN13 RFN14 RFN15 CKF CKC SPEED THF1 THF2 THF3 THF4 THF5 THF6 THF7 THF8 THF9 THF10 THF11 THF12 THF13 THF14 THF15 IBN VDDA VSS

* clock buffer for 15 latches
xb1n ck1 CKF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p ck1 CKF VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n ckb ck1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2p ckb ck1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* equalizer phase, low from CKF falling to CKC falling (q3 to q0)
xeqn1 eqb ck1 eqs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeqn2 eqs CKC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeqp1 eqb ck1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeqp2 eqb CKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparators
xc1 VIP VIN RFP1 RFN1 ckb eqb SPEED THF1 qb1 IBN VDDA VSS comp_fine
xc2 VIP VIN RFP2 RFN2 ckb eqb SPEED THF2 qb2 IBN VDDA VSS comp_fine
xc3 VIP VIN RFP3 RFN3 ckb eqb SPEED THF3 qb3 IBN VDDA VSS comp_fine
xc4 VIP VIN RFP4 RFN4 ckb eqb SPEED THF4 qb4 IBN VDDA VSS comp_fine
xc5 VIP VIN RFP5 RFN5 ckb eqb SPEED THF5 qb5 IBN VDDA VSS comp_fine
xc6 VIP VIN RFP6 RFN6 ckb eqb SPEED THF6 qb6 IBN VDDA VSS comp_fine
xc7 VIP VIN RFP7 RFN7 ckb eqb SPEED THF7 qb7 IBN VDDA VSS comp_fine
xc8 VIP VIN RFP8 RFN8 ckb eqb SPEED THF8 qb8 IBN VDDA VSS comp_fine
xc9 VIP VIN RFP9 RFN9 ckb eqb SPEED THF9 qb9 IBN VDDA VSS comp_fine
xc10 VIP VIN RFP10 RFN10 ckb eqb SPEED THF10 qb10 IBN VDDA VSS comp_fine
xc11 VIP VIN RFP11 RFN11 ckb eqb SPEED THF11 qb11 IBN VDDA VSS comp_fine
xc12 VIP VIN RFP12 RFN12 ckb eqb SPEED THF12 qb12 IBN VDDA VSS comp_fine
xc13 VIP VIN RFP13 RFN13 ckb eqb SPEED THF13 qb13 IBN VDDA VSS comp_fine
xc14 VIP VIN RFP14 RFN14 ckb eqb SPEED THF14 qb14 IBN VDDA VSS comp_fine
xc15 VIP VIN RFP15 RFN15 ckb eqb SPEED THF15 qb15 IBN VDDA VSS comp_fine

* estimated wire loads
cwck ckb VSS 60f
cweq eqb VSS 10f
cwip VIP VSS 40f
cwin VIN VSS 40f
.ends fine_bank
