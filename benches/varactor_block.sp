ORALO varactor block, gate-to-drain ratio of the large-signal tuning between vtune 0.1 V and 1.0 V

* the tank nodes at their running swings, as in the tank bench
vdp dp 0 sin(0.44 0.35 2.45g 0 0 90)
vdn dn 0 sin(0.44 0.35 2.45g 0 0 270)
vgp gp 0 sin(0.44 0.92 2.45g 0 0 90)
vgn gn 0 sin(0.44 0.92 2.45g 0 0 270)
vvt vt 0 dc 0.1
xdut dp dn gp gn vt 0 oralo_varactor

.option method=gear reltol=1e-4
.control
let omega = 2 * pi * 2.45e9
let period = 1 / 2.45e9
let step = period / 200
let stop = 12 * period
let start = 8 * period

* the kit's varicap well diode (vj 0.1 v) turns nan above about 50 c, so that one junction is held at 27 c
alter @d.xdut.xvard.dsubw[temp] = 27
alter @d.xdut.xvarg.dsubw[temp] = 27

foreach millivolts 100 1000
  alter vvt = {$millivolts}m
  save dp dn gp gn i(vdp) i(vdn) i(vgp) i(vgn)
  tran $&step $&stop 0 $&step

  * differential fundamental charge in phase with the cosine drive, over the last four periods
  let phase = omega * time
  let drain_part = (i(vdp) - i(vdn)) / 2 * sin(phase)
  let gate_part = (i(vgp) - i(vgn)) / 2 * sin(phase)
  meas tran drain_integral integ drain_part from=$&start to=$&stop
  meas tran gate_integral integ gate_part from=$&start to=$&stop
  let drain_ff = 2 * drain_integral / (4 * period) / (0.7 * omega) * 1e15
  let gate_ff = 2 * gate_integral / (4 * period) / (1.84 * omega) * 1e15
  echo "drain_c_{$millivolts}mv_ff = $&drain_ff"
  echo "gate_c_{$millivolts}mv_ff = $&gate_ff"
  set drain_{$millivolts} = $&drain_ff
  set gate_{$millivolts} = $&gate_ff
  destroy all
end

let drain_change = {$drain_100} - {$drain_1000}
let gate_change = {$gate_100} - {$gate_1000}
let tuning_ratio = gate_change / drain_change
echo "drain_change_ff = $&drain_change"
echo "gate_change_ff = $&gate_change"
echo "tuning_ratio = $&tuning_ratio"
.endc
.end
