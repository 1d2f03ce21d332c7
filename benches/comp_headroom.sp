comparator tail headroom with a pair at tap -4, both speed modes
.option num_threads=1

vdda vdda 0 {vdd}

* bias lines of each mode
ibpf ibpf 0 5u
xbiaspf ibpf ibpf vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibnf vdda ibnf 5u
xbiasnf ibnf ibnf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibps ibps 0 1.25u
xbiasps ibps ibps vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibns vdda ibns 1.25u
xbiasns ibns ibns 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap followers, a quarter of the fingers in low-power mode
.subckt tapfollower in out ibp vdda fingers=12
xsrc out ibp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfol 0 in out out sky130_fd_pr__pfet_01v8_lvt w={11.2*fingers} l=0.7 nf={fingers}
+ ad={3.248*fingers} as={3.248*fingers} pd={22.98*fingers} ps={22.98*fingers}
.ends
vtm4 tm4 0 0.0344
vt132 t132 0 0.5656
xlowf tm4 lowf ibpf vdda tapfollower fingers=12
xhighf t132 highf ibpf vdda tapfollower fingers=12
xlows tm4 lows ibps vdda tapfollower fingers=3
xhighs t132 highs ibps vdda tapfollower fingers=3

* pair a at tap -4, pair b at tap 132, latches in reset
vck ck 0 0
xfinef lowf highf lowf highf ck vdda vdda fqf fqbf ibnf vdda 0 comp_fine
xcoarsef lowf highf lowf highf ck vdda cqf cqbf ibnf vdda 0 comp_coarse
xfines lows highs lows highs ck vdda 0 fqs fqbs ibns vdda 0 comp_fine
xcoarses lows highs lows highs ck 0 cqs cqbs ibns vdda 0 comp_coarse

.control
op
let fine_fast_mv = 1000*v(xfinef.ta)
let coarse_fast_mv = 1000*v(xcoarsef.ta)
let fine_low_power_mv = 1000*v(xfines.ta)
let coarse_low_power_mv = 1000*v(xcoarses.ta)
let tail_margin_mv = min(min(fine_fast_mv, coarse_fast_mv), min(fine_low_power_mv, coarse_low_power_mv))
echo "fine_fast_mv = $&fine_fast_mv"
echo "coarse_fast_mv = $&coarse_fast_mv"
echo "fine_low_power_mv = $&fine_low_power_mv"
echo "coarse_low_power_mv = $&coarse_low_power_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
