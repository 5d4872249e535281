ORALO noise sources of the unpowered circuit at one drain, codes 0 and 15
.include circuits/oralo.sp
.include benches/fixture.sp

* the start-up bench's operating point at t = 0, with the supply off
inoisep 0 xdut.dp dc 0 ac 1

.option method=gear reltol=1e-4
.control
set sqrnoise
foreach code 0 15
  let bit = floor($code / 8)
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  alterparam b3 = $&bit
  if $code = 0
    let carrier = 2.2e9
  else
    let carrier = 2.75e9
  end
  set carrier = $&carrier
  reset
  * the kit's varicap well diode (vj 0.1 v) turns nan above about 50 c, so that one junction is held at 27 c
  alter @d.xdut.xvaractor.xvard.dsubw[temp] = 27
  alter @d.xdut.xvaractor.xvarg.dsubw[temp] = 27

  * thermal density of the passive circuit, 4kT Re(Y) at the drain
  ac lin 1 $carrier $carrier
  let admittance = real(1 / v(xdut.dp))
  let nyquist_pa = sqrt(4 * 1.380649e-23 * ($temp + 273.15) * admittance) * 1e12
  echo "nyquist_code{$code}_pa = $&nyquist_pa"

  * .noise as the kit's models give it, every device's share written out
  noise v(xdut.dp) inoisep lin 1 $carrier $carrier 1
  let density_pa = sqrt(inoise_spectrum) * 1e12
  echo "noise_density_code{$code}_pa = $&density_pa"
  print all > noise_code{$code}.txt

  * the varicap's accumulation-layer noise from its bias-dependent conductance (mosvar racnoise 2)
  altermod @xdut.xvaractor.xvard:sg13_hv_svaricap[racnoise] = 2
  altermod @xdut.xvaractor.xvarg:sg13_hv_svaricap[racnoise] = 2
  noise v(xdut.dp) inoisep lin 1 $carrier $carrier 1
  let density_pa = sqrt(inoise_spectrum) * 1e12
  echo "noise_racnoise2_code{$code}_pa = $&density_pa"
  print all > noise_racnoise2_code{$code}.txt
end
echo "temperature_c = $temp"
.endc
.end
