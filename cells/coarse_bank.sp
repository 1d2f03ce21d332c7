.subckt coarse_bank VIP VIN RCP1 RCP2 RCP3 RCP4 RCP5 RCP6 RCP7 RCP8 RCP9 RCP10 RCP11 RCP12 RCP13 RCP14 RCP15
+ RCN1 RCN2 RCN3 RCN4 RCN5 RCN6 RCN7 RCN8 RCN9 RCN10 RCN11 RCN12 RCN13 RCN14 RCN15 CKC SPEED THC1 THC2 THC3 THC4 THC5 THC6 THC7 THC8 THC9 THC10 THC11 THC12 THC13 THC14 THC15 IBN VDDA VSS

* clock buffer for 15 latches
xb1n ck1 CKC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p ck1 CKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n ckb ck1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2p ckb ck1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparators
xc1 VIP VIN RCP1 RCN1 ckb SPEED THC1 qb1 IBN VDDA VSS comp_coarse
xc2 VIP VIN RCP2 RCN2 ckb SPEED THC2 qb2 IBN VDDA VSS comp_coarse
xc3 VIP VIN RCP3 RCN3 ckb SPEED THC3 qb3 IBN VDDA VSS comp_coarse
xc4 VIP VIN RCP4 RCN4 ckb SPEED THC4 qb4 IBN VDDA VSS comp_coarse
xc5 VIP VIN RCP5 RCN5 ckb SPEED THC5 qb5 IBN VDDA VSS comp_coarse
xc6 VIP VIN RCP6 RCN6 ckb SPEED THC6 qb6 IBN VDDA VSS comp_coarse
xc7 VIP VIN RCP7 RCN7 ckb SPEED THC7 qb7 IBN VDDA VSS comp_coarse
xc8 VIP VIN RCP8 RCN8 ckb SPEED THC8 qb8 IBN VDDA VSS comp_coarse
xc9 VIP VIN RCP9 RCN9 ckb SPEED THC9 qb9 IBN VDDA VSS comp_coarse
xc10 VIP VIN RCP10 RCN10 ckb SPEED THC10 qb10 IBN VDDA VSS comp_coarse
xc11 VIP VIN RCP11 RCN11 ckb SPEED THC11 qb11 IBN VDDA VSS comp_coarse
xc12 VIP VIN RCP12 RCN12 ckb SPEED THC12 qb12 IBN VDDA VSS comp_coarse
xc13 VIP VIN RCP13 RCN13 ckb SPEED THC13 qb13 IBN VDDA VSS comp_coarse
xc14 VIP VIN RCP14 RCN14 ckb SPEED THC14 qb14 IBN VDDA VSS comp_coarse
xc15 VIP VIN RCP15 RCN15 ckb SPEED THC15 qb15 IBN VDDA VSS comp_coarse

* estimated wire loads
cwck ckb VSS 60f
cwip VIP VSS 40f
cwin VIN VSS 40f
.ends coarse_bank
