.subckt oralo_varactor dp dn gp gn vtune vss

* drain group
* 39 ff per node over vtune, short fingers match its relative range to the gate group
xvard dp wd dn vss sg13_hv_svaricap w=9.74u l=0.3u Nx=7
* about 850 ohm, low so the well adds little noise
xrwd wd vtune vss rppd w=1u l=3u

* gate group
* 0.84 of the drain group at every vtune under the larger gate swing
xvarg gp wg gn vss sg13_hv_svaricap w=9.74u l=0.72u Nx=3
xrwg wg vtune vss rppd w=1u l=3u

.ends oralo_varactor
