ORALO pair block bench, head-source headroom at the pair's DC point

* head current at code 0 into vtop; each winding is a dc short
.param head=1.46m
vsupply vdd 0 {vdd}
ihead 0 vtop {head}
xdut drain drain gate gate drain gate vtop 0 oralo_pair

* copy of the bias divider on vtop, so that its current can be taken from the head's
erep copy 0 vtop 0 1
vsense copy copy_top 0
xrep_top copy_top copy_tap 0 rppd w=0.5u l=38.4u
xrep_bottom copy_tap 0 0 rppd w=0.5u l=9.6u

.control
op
let headroom = v(vdd) - v(vtop)
let nmos_ma = (@ihead[current] - i(vsense)) * 1e3
echo "pair_headroom_v = $&headroom"
echo "pair_nmos_ma = $&nmos_ma"
let drain_v = v(drain)
echo "pair_drain_v = $&drain_v"
.endc
.end
