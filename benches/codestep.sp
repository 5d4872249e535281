ORALO code-step bench, steps 7 to 8, 8 to 7, 0 to 15 and 15 to 0 at 300 ns in the running oscillator
.include circuits/oralo.sp
.include benches/fixture.sp

* powered dc start at the first code, then a differential kick
ikick xdut.dn xdut.dp pulse(0 50u 1n 50p 50p 200p)

.csparam supply = {vdd}

.option method=gear reltol=1e-4
.control
set filetype=binary
alterparam powered=1
compose starts values 7 8 0 15
compose stops values 8 7 15 0
let index = 0
while index < length(starts)
  let from = starts[index]
  let to = stops[index]
  reset
  * the kit's varicap well diode (vj 0.1 v) turns nan above about 50 c, so that one junction is held at 27 c
  alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
  alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27

  * every code source holds its first level until 300 ns and moves to the second over 100 ps
  foreach bit 0 1 2 3
    let weight = 2^$bit
    let before = (floor(from / weight) - 2 * floor(from / (2 * weight))) * supply
    let after = (floor(to / weight) - 2 * floor(to / (2 * weight))) * supply
    alter @vcode{$bit}[pwl] = [ 0 $&before 300n $&before 300.1n $&after ]
  end

  save xdut.dp xdut.dn
  save xdut.xbank.drain0p xdut.xbank.drain1p xdut.xbank.drain2p xdut.xbank.drain3p
  save xdut.xbank.gate0p xdut.xbank.gate1p xdut.xbank.gate2p xdut.xbank.gate3p
  tran 4p 1.5u 250n 4p
  write codestep_{$&from}to{$&to}.raw
  let index = index + 1
end
.endc
.end
