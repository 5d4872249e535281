.subckt oralo_bias vdd vss ibias code2 code3 vtop

* reference diode
* 22 fingers of 2 um, so the mirror is 1:29 at code 00
* the mirror carries the diode's noise 29 times in current, and that noise sets the phase noise,
* so the diode, segments and head are 2 um long: at 0.5 um the model gave -107.1 dbc/hz at 1 mhz
* and a 548 khz 1/f^3 corner at tt, at 1 um -109.1 and 255 khz, at 2 um -110.1 and 152 khz
xmdiode ibias ibias vdd vdd sg13_lv_pmos w=44u l=2u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u

* diode segments, switched in series at the 50 uA level to step the head down
* 3 fingers for code2, head 1.46 to 1.28 mA
xmseg2 seg2_drain ibias vdd vdd sg13_lv_pmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* 9 fingers for code3, head 1.46 to 1.04 mA, and 0.94 mA with code2
* the steps hold 0.35 v of drain swing at codes 3, 7 and 15, and code 11 sits below
xmseg3 seg3_drain ibias vdd vdd sg13_lv_pmos w=18u l=2u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u

* segment switches
* transmission gates, since at ss and 1.08 V neither device alone turns on firmly at the ibias level
xmsw2n seg2_drain seg2_on ibias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw2p seg2_drain seg2_off ibias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsw3n seg3_drain seg3_on ibias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw3p seg3_drain seg3_off ibias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code buffers
* small inverters, the switch gates are the only load
xminv2n seg2_off code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv2p seg2_off code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbuf2n seg2_on seg2_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbuf2p seg2_on seg2_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv3n seg3_off code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv3p seg3_off code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbuf3n seg3_on seg3_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbuf3p seg3_on seg3_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* head current source
* 29 diode units, 2568 um2 of gate for low flicker noise
* wider would lower vdsat but the 50 uA diode could not settle the larger gate in 60 ns
xmhead vtop ibias vdd vdd sg13_lv_pmos w=1284u l=2u ng=642 as=244.6p ad=244p ps=1533u pd=1528u

* start-up
* the head gate rides up with vdd on the supply ramp, and 50 uA alone takes 80 to 90 ns to settle it
* xmstart pulls ibias down until the sense copy trips the inverter, then xmhold latches it off
* one finger, about a twentieth of the diode current
xmsense sense ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 490 kohm trips at half to two thirds of the final sense current
xrsense sense vss vss rhigh w=0.5u l=150u
* weak pull-up lowers the inverter threshold to about 0.55 V
xminvsn start sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvsp start sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhold sense start vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1.4 um outruns the ramp at ss, wider overshoots vtop at ff
xmstart ibias start vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* vtop decoupling, 5.5 pF
xctop1 vtop vss cap_cmim w=35u l=35u
xctop2 vtop vss cap_cmim w=35u l=35u
xctop3 vtop vss cap_cmim w=35u l=35u

* supply decoupling, 11.6 pF
xcdd1 vdd vss cap_cmim w=44u l=44u
xcdd2 vdd vss cap_cmim w=44u l=44u
xcdd3 vdd vss cap_cmim w=44u l=44u
xcdd4 vdd vss cap_cmim w=44u l=44u
.ends oralo_bias
