signal path headroom at taps -4 and 132, both speed modes
.option num_threads=1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vreft reft_s 0 0.5656
rreft reft_s vreft 50
vrefb refb_s 0 0.0344
rrefb refb_s vrefb 50
vcm vcm_s 0 0.3
rvcm vcm_s vcm 50

* input held at the ends of the ladder: inp at tap -4, inn at tap 132
vinp inp_s 0 0.0344
rinp inp_s inp 100
vinn inn_s 0 0.5656
rinn inn_s inn 100

* one 20 MS/s period: track from q1, hold from q3; latches held in reset
vtrk trk_s 0 pulse(0 {vddd} 12.45n 100p 100p 24.9n 50n)
rtrk trk_s trk 100
vckc ckc_s 0 pulse(0 {vddd} 24.95n 100p 100p 24.9n 50n)
rckc ckc_s ckc 100
vck ck 0 0

* fast mode
xbiasf vdda ibpf ibnf vdda 0 biasgen
xcff inp inn vdda cfpf cfnf ibpf vdda 0 cfollow
ccfpf cfpf 0 0.8p
ccfnf cfnf 0 0.8p
xthaf inp inn vcm trk ckc vdda thpf thnf ibpf vdda 0 subtha
cthpf thpf 0 1.5p
cthnf thnf 0 1.5p
xfinef cfpf cfnf cfpf cfnf ck vdda vdda fqf fqbf ibnf vdda 0 comp_fine
xcoarsef cfpf cfnf cfpf cfnf ck vdda cqf cqbf ibnf vdda 0 comp_coarse
xreff vreft vrefb thf thf thf thf thf thf thf thf thf thf thf thf thf thf thf
+ rcpf_1 rcpf_2 rcpf_3 rcpf_4 rcpf_5 rcpf_6 rcpf_7 rcpf_8 rcpf_9 rcpf_10 rcpf_11 rcpf_12 rcpf_13 rcpf_14 rcpf_15
+ rcnf_1 rcnf_2 rcnf_3 rcnf_4 rcnf_5 rcnf_6 rcnf_7 rcnf_8 rcnf_9 rcnf_10 rcnf_11 rcnf_12 rcnf_13 rcnf_14 rcnf_15
+ rfpf_1 rfpf_2 rfpf_3 rfpf_4 rfpf_5 rfpf_6 rfpf_7 rfpf_8 rfpf_9 rfpf_10 rfpf_11 rfpf_12 rfpf_13 rfpf_14 rfpf_15
+ rfnf_1 rfnf_2 rfnf_3 rfnf_4 rfnf_5 rfnf_6 rfnf_7 rfnf_8 rfnf_9 rfnf_10 rfnf_11 rfnf_12 rfnf_13 rfnf_14 rfnf_15
+ ibpf ibnf vdda vdda vddd 0 refladder
vthf thf 0 0

* low-power mode
xbiass 0 ibps ibns vdda 0 biasgen
xcfs inp inn 0 cfps cfns ibps vdda 0 cfollow
ccfps cfps 0 0.8p
ccfns cfns 0 0.8p
xthas inp inn vcm trk ckc 0 thps thns ibps vdda 0 subtha
cthps thps 0 1.5p
cthns thns 0 1.5p
xfines cfps cfns cfps cfns ck vdda 0 fqs fqbs ibns vdda 0 comp_fine
xcoarses cfps cfns cfps cfns ck 0 cqs cqbs ibns vdda 0 comp_coarse
xrefs vreft vrefb ths ths ths ths ths ths ths ths ths ths ths ths ths ths ths
+ rcps_1 rcps_2 rcps_3 rcps_4 rcps_5 rcps_6 rcps_7 rcps_8 rcps_9 rcps_10 rcps_11 rcps_12 rcps_13 rcps_14 rcps_15
+ rcns_1 rcns_2 rcns_3 rcns_4 rcns_5 rcns_6 rcns_7 rcns_8 rcns_9 rcns_10 rcns_11 rcns_12 rcns_13 rcns_14 rcns_15
+ rfps_1 rfps_2 rfps_3 rfps_4 rfps_5 rfps_6 rfps_7 rfps_8 rfps_9 rfps_10 rfps_11 rfps_12 rfps_13 rfps_14 rfps_15
+ rfns_1 rfns_2 rfns_3 rfns_4 rfns_5 rfns_6 rfns_7 rfns_8 rfns_9 rfns_10 rfns_11 rfns_12 rfns_13 rfns_14 rfns_15
+ ibps ibns 0 vdda vddd 0 refladder
vths ths 0 0

.control
save v(vdda) v(xfinef.ta) v(xcoarsef.ta) v(xfines.ta) v(xcoarses.ta)
+ v(cfnf) v(cfns) v(thnf) v(thns) v(xreff.end_top) v(xrefs.end_top)
tran 1n 62n
meas tran tail_ff find v(xfinef.ta) at=61n
meas tran tail_cf find v(xcoarsef.ta) at=61n
meas tran tail_fs find v(xfines.ta) at=61n
meas tran tail_cs find v(xcoarses.ta) at=61n
let tail_margin_mv = 1000 * min(min(tail_ff, tail_cf), min(tail_fs, tail_cs))
let top = vecmax(v(cfnf))
meas tran supply find v(vdda) at=61n
meas tran cf_f find v(cfnf) at=61n
meas tran cf_s find v(cfns) at=61n
meas tran tha_f find v(thnf) at=61n
meas tran tha_s find v(thns) at=61n
meas tran end_f find v(xreff.end_top) at=61n
meas tran end_s find v(xrefs.end_top) at=61n
let highest = max(max(max(cf_f, cf_s), max(tha_f, tha_s)), max(end_f, end_s))
let source_margin_mv = 1000 * (supply - highest)
echo "tail_margin_mv = $&tail_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
.endc
.end
