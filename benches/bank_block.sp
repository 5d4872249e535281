ORALO bank block bench, capacitance steps of both windings between codes 0 and 15

* running swings at 2.45 ghz, as the tank bench drives them
.param code=0 fdrive=2.45g cm=0.44 drain_peak=0.35 gate_peak=0.92
vdp dp 0 sin({cm} {drain_peak} {fdrive} 0 0 90)
vdn dn 0 sin({cm} {drain_peak} {fdrive} 0 0 270)
vgp gp 0 sin({cm} {gate_peak} {fdrive} 0 0 90)
vgn gn 0 sin({cm} {gate_peak} {fdrive} 0 0 270)
vsupply vdd 0 {vdd}
vc0 c0 0 {code*vdd}
vc1 c1 0 {code*vdd}
vc2 c2 0 {code*vdd}
vc3 c3 0 {code*vdd}

xdut dp dn gp gn c0 c1 c2 c3 vdd 0 oralo_bank

* 12 periods, the last 4 measured
.option method=gear reltol=1e-4
.control
let omega = 2 * pi * 2.45e9
let period = 1 / 2.45e9
let first = 8 * period
let last = 12 * period
let tstep = period / 200
* differential amplitudes, twice the peaks above
let drain_swing = 0.7
let gate_swing = 1.84

alterparam code=0
reset
save vdp#branch vdn#branch vgp#branch vgn#branch
tran $&tstep $&last 0 $&tstep
* the block takes minus the source current, so its capacitive part lies along +sin
let quadrature = sin(omega * time) * (time ge first)
let drain_charge = integ((i(vdp) - i(vdn)) / 2 * quadrature)
let gate_charge = integ((i(vgp) - i(vgn)) / 2 * quadrature)
let cd = 2 * drain_charge[length(time) - 1] / ((last - first) * omega * drain_swing)
let cg = 2 * gate_charge[length(time) - 1] / ((last - first) * omega * gate_swing)
set cd_low = $&cd
set cg_low = $&cg

alterparam code=1
reset
save vdp#branch vdn#branch vgp#branch vgn#branch
tran $&tstep $&last 0 $&tstep
let quadrature = sin(omega * time) * (time ge first)
let drain_charge = integ((i(vdp) - i(vdn)) / 2 * quadrature)
let gate_charge = integ((i(vgp) - i(vgn)) / 2 * quadrature)
let cd = 2 * drain_charge[length(time) - 1] / ((last - first) * omega * drain_swing)
let cg = 2 * gate_charge[length(time) - 1] / ((last - first) * omega * gate_swing)

let drain_code0_ff = $cd_low * 1e15
let gate_code0_ff = $cg_low * 1e15
let drain_code15_ff = cd * 1e15
let gate_code15_ff = cg * 1e15
let step_ratio = (gate_code0_ff - gate_code15_ff) / (drain_code0_ff - drain_code15_ff)
echo "drain_code0_ff = $&drain_code0_ff"
echo "drain_code15_ff = $&drain_code15_ff"
echo "gate_code0_ff = $&gate_code0_ff"
echo "gate_code15_ff = $&gate_code15_ff"
echo "step_ratio = $&step_ratio"
.endc
.end
