.subckt oralo_buffer dp dn outp outn vdd vss

* positive side
* top plate on the tank node keeps the bottom-plate parasitic off dp
* 150 ff is large against the inverter gate, so little swing is lost in the divider
xcp dp inp cap_cmim w=10u l=10u
* smallest pair that keeps full output swing at ss_cold 2.75 ghz, it sets the tank load
xn1p midp inp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
* p/n 2.56 puts the trip point near mid-supply for 50% duty
xp1p midp inp vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=4 as=1.696p ad=1.216p ps=11.72u pd=7.92u
* about 60 kohm self-bias, high enough not to load the input at 2.2 ghz
xrp midp inp vss rhigh w=0.5u l=20u
* drives 50 ff to the rails at 2.75 ghz
xn2p outp midp vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
* same p/n ratio as the first stage, so both trip points track
xp2p outp midp vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u

* negative side
xcn dn inn cap_cmim w=10u l=10u
xn1n midn inn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp1n midn inn vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=4 as=1.696p ad=1.216p ps=11.72u pd=7.92u
xrn midn inn vss rhigh w=0.5u l=20u
xn2n outn midn vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xp2n outn midn vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u

.ends oralo_buffer
