.subckt oralo_buffer dp dn outp outn vdd vss

* positive side
* top plate on the tank node keeps the bottom-plate parasitic off dp
* 150 ff is large against the inverter gate, so little swing is lost in the divider
xcp dp inp cap_cmim w=10u l=10u
* 1.5 times the smallest pair for full swing into the second stage, so the smallest drain swing
* (code 8 at ss transistors, -20 c) still gives 0.9 of the supply at the output
xn1p midp inp vss vss sg13_lv_nmos w=3.75u l=0.13u ng=3 as=0.9p ad=0.9p ps=6.44u pd=6.44u
* p/n 2.56 puts the trip point near mid-supply for 50% duty
xp1p midp inp vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u
* about 60 kohm self-bias, high enough not to load the input at 2.2 ghz
xrp midp inp vss rhigh w=0.5u l=20u
* drives 50 ff to the rails at 2.75 ghz
xn2p outp midp vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
* same p/n ratio as the first stage, so both trip points track
xp2p outp midp vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u

* negative side
xcn dn inn cap_cmim w=10u l=10u
xn1n midn inn vss vss sg13_lv_nmos w=3.75u l=0.13u ng=3 as=0.9p ad=0.9p ps=6.44u pd=6.44u
xp1n midn inn vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u
xrn midn inn vss rhigh w=0.5u l=20u
xn2n outn midn vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xp2n outn midn vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u

.ends oralo_buffer
