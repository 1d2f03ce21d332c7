biasgen start-up from all-off, both speed modes
.option num_threads=1

* supply ramps from zero
vdda vdda 0 pwl(0 0 20n {vdd})
vfast spfast 0 pwl(0 0 20n {vdd})
vslow spslow 0 0

xfast spfast ibpf ibnf vdda 0 biasgen
xslow spslow ibps ibns vdda 0 biasgen

* the channel's gate loads on each line, with one sensed unit each
xlpf dpf ibpf vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=360 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlnf dnf ibnf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=270 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlps dps ibps vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=360 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlns dns ibns 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=270 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpf dpf 0 0.9
vnf dnf 0 0.9
vps dps 0 0.9
vns dns 0 0.9

.control
save i(vpf) i(vnf) i(vps) i(vns) v(vdda)
tran 1n 3u 0 2n uic
let tsup = 20n
let worst = 0
foreach src vpf vnf vps vns
  let cur = abs(i($src))
  let final = cur[length(cur) - 1]
  let late = (abs(cur - final) gt 0.02 * final) * time
  let settle = (vecmax(late) - tsup) * 1e9
  echo "$src $&settle"
  if settle gt worst
    let worst = settle
  end
end
let ipf = abs(i(vpf))
let ips = abs(i(vps))
let inf = abs(i(vnf))
let ins = abs(i(vns))
let ratio_p = ipf[length(ipf) - 1] / ips[length(ips) - 1]
let ratio_n = inf[length(inf) - 1] / ins[length(ins) - 1]
let unit_p_ua = ipf[length(ipf) - 1] * 1e6 / 360
let unit_n_ua = inf[length(inf) - 1] * 1e6 / 270
echo "settle_ns = $&worst" 
echo "ibp_unit_ua = $&unit_p_ua"
echo "ibn_unit_ua = $&unit_n_ua"
echo "speed_ratio_p = $&ratio_p"
echo "speed_ratio_n = $&ratio_n"
.endc
.end
