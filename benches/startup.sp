ORALO start-up bench, codes 0 and 15, from the tank's own thermal noise
.include circuits/oralo.sp
.include benches/fixture.sp
.include benches/stress_nodes.sp

* the tank's thermal noise as seeded random currents into each drain, so both modes are seeded
* each sample is held for thold, so its density is 2 sigma^2 thold
* 50 ps keeps the density within 0.2 db of flat at the carrier
* every new sample is a breakpoint, and 10 ps holds made the run four times slower
.param sigma=0 thold=50p
.csparam hold={thold}
inoisep 0 xdut.dp dc 0 ac 1 trrandom(2 {thold} 0 {sigma} 0)
inoisen 0 xdut.dn dc 0 trrandom(2 {thold} 0 {sigma} 0)

.option method=gear reltol=1e-4
.control
set filetype=binary
foreach code 0 15
  let bit = floor($code / 8)
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  alterparam b3 = $&bit
  alterparam sigma = 0
  reset
  * the kit's varicap well diode (vj 0.1 v) turns nan above about 50 c, so that one junction is held at 27 c
  alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
  alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
  * the varicap's channel noise from its biased conductance; the default takes the zero-bias one,
  * which with the kit's mobility exponent gives noise with no loss behind it at 85 c
  altermod @xdut.xvaractor.xvard:sg13_hv_svaricap[racnoise] = 2
  altermod @xdut.xvaractor.xvarg:sg13_hv_svaricap[racnoise] = 2
  * at t = 0 the supply is off, so .noise sees the passive tank at one drain
  * benches/stress_nodes.sp's .save lines leave .noise nothing to save unless its spectra are named
  save onoise_spectrum inoise_spectrum
  if $code = 0
    noise v(xdut.dp) inoisep lin 1 2.2g 2.2g
  else
    noise v(xdut.dp) inoisep lin 1 2.75g 2.75g
  end
  let density = inoise_spectrum
  let deviation = density / sqrt(2 * hold)
  let density_pa = density * 1e12
  echo "noise_density_code{$code}_pa = $&density_pa"
  alterparam sigma = $&deviation
  reset
  alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
  alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27
  save vsrc xdut.dp xdut.dn
  * 600 ns, past the opening of the line filter's bypass, so that the last 100 ns show whether the head's line
  * and the amplitude have settled
  tran 5p 600n 0 5p
  write startup_{$code}.raw
end
.endc
.end
