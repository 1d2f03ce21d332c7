.include coarse_bank.sp
.include fine_bank.sp
.include ../build/rtl/ctrl_phase.sp

.subckt fletsub_core INP INN VREFT VREFB VCM CK2X SYNC RST_N SPEED D6 D5 D4 D3 D2 D1 D0
+ VDDA VDDD VSS

* analog path
xbias SPEED ibp ibn VDDA VSS biasgen
xtha INP INN VCM trk ckc SPEED thp thn ibp VDDA VSS subtha
xcf INP INN SPEED cfp cfn ibp VDDA VSS cfollow
xref VREFT VREFB thc1 thc2 thc3 thc4 thc5 thc6 thc7 thc8 thc9 thc10 thc11 thc12 thc13 thc14 thc15
+ rcp1 rcp2 rcp3 rcp4 rcp5 rcp6 rcp7 rcp8 rcp9 rcp10 rcp11 rcp12 rcp13 rcp14 rcp15
+ rcn1 rcn2 rcn3 rcn4 rcn5 rcn6 rcn7 rcn8 rcn9 rcn10 rcn11 rcn12 rcn13 rcn14 rcn15
+ rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11 rfp12 rfp13 rfp14 rfp15
+ rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15
+ ibp ibn SPEED VDDA VDDD VSS refladder
xcb cfp cfn rcp1 rcp2 rcp3 rcp4 rcp5 rcp6 rcp7 rcp8 rcp9 rcp10 rcp11 rcp12 rcp13 rcp14 rcp15
+ rcn1 rcn2 rcn3 rcn4 rcn5 rcn6 rcn7 rcn8 rcn9 rcn10 rcn11 rcn12 rcn13 rcn14 rcn15 ckc SPEED
+ thc1 thc2 thc3 thc4 thc5 thc6 thc7 thc8 thc9 thc10 thc11 thc12 thc13 thc14 thc15 ibn VDDA VSS coarse_bank
xfb thp thn rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfp10 rfp11 rfp12 rfp13 rfp14 rfp15
+ rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7 rfn8 rfn9 rfn10 rfn11 rfn12 rfn13 rfn14 rfn15 ckf ckc SPEED
+ thf1 thf2 thf3 thf4 thf5 thf6 thf7 thf8 thf9 thf10 thf11 thf12 thf13 thf14 thf15 ibn VDDA VSS fine_bank

* phase generator, sky130_fd_sc_hd cells from synthesis
xphase CK2X SYNC RST_N ckc trk ckf VDDD VSS ctrl_phase

* merge, the same rtl run by icarus; bridges switch at half the logic supply
* its two input ports (18 and 15 bits) are filled in turn from one list
abitc [CK2X ckc RST_N thc15 thc14 thc13 thc12 thc11 thc10 thc9 thc8 thc7 thc6 thc5 thc4 thc3 thc2 thc1]
+ [dck dckc drst dthc15 dthc14 dthc13 dthc12 dthc11 dthc10 dthc9 dthc8 dthc7 dthc6 dthc5 dthc4 dthc3 dthc2 dthc1] merge_in
abitf [thf15 thf14 thf13 thf12 thf11 thf10 thf9 thf8 thf7 thf6 thf5 thf4 thf3 thf2 thf1] [dthf15 dthf14 dthf13 dthf12 dthf11 dthf10 dthf9 dthf8 dthf7 dthf6 dthf5 dthf4 dthf3 dthf2 dthf1] merge_in
amerge [dck dckc drst dthc15 dthc14 dthc13 dthc12 dthc11 dthc10 dthc9 dthc8 dthc7 dthc6 dthc5 dthc4 dthc3 dthc2 dthc1
+ dthf15 dthf14 dthf13 dthf12 dthf11 dthf10 dthf9 dthf8 dthf7 dthf6 dthf5 dthf4 dthf3 dthf2 dthf1] [dd6 dd5 dd4 dd3 dd2 dd1 dd0] merge_rtl
aout [dd6 dd5 dd4 dd3 dd2 dd1 dd0] [D6 D5 D4 D3 D2 D1 D0] merge_out
.model merge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model merge_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_merge.vvp"]
.model merge_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* estimated wire loads
cwthc1 thc1 VSS 10f
cwthc2 thc2 VSS 10f
cwthc3 thc3 VSS 10f
cwthc4 thc4 VSS 10f
cwthc5 thc5 VSS 10f
cwthc6 thc6 VSS 10f
cwthc7 thc7 VSS 10f
cwthc8 thc8 VSS 10f
cwthc9 thc9 VSS 10f
cwthc10 thc10 VSS 10f
cwthc11 thc11 VSS 10f
cwthc12 thc12 VSS 10f
cwthc13 thc13 VSS 10f
cwthc14 thc14 VSS 10f
cwthc15 thc15 VSS 10f
cwthf1 thf1 VSS 10f
cwthf2 thf2 VSS 10f
cwthf3 thf3 VSS 10f
cwthf4 thf4 VSS 10f
cwthf5 thf5 VSS 10f
cwthf6 thf6 VSS 10f
cwthf7 thf7 VSS 10f
cwthf8 thf8 VSS 10f
cwthf9 thf9 VSS 10f
cwthf10 thf10 VSS 10f
cwthf11 thf11 VSS 10f
cwthf12 thf12 VSS 10f
cwthf13 thf13 VSS 10f
cwthf14 thf14 VSS 10f
cwthf15 thf15 VSS 10f
cwckc ckc VSS 30f
cwckf ckf VSS 20f
cwtrk trk VSS 20f
.ends fletsub_core
