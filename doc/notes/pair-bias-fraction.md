# PMOS bias fraction set by the head's headroom at ss_cold

With the PMOS gates biased at 0.3 of vtop, the oscillator started at ss_cold, code 0, but at the DC point the head source kept only 0.084 V of Vds and the pair carried 1.12 mA. The PMOS Vsg of about 0.7 V could not pass the head current at the slow thresholds, so vtop rose until the head left saturation. A fraction of 0.2 (20 kΩ over 5 kΩ of rppd) gives 0.168 V of head Vds and 1.29 mA at the same corner, above the 0.15 V that the plan asks for. The fraction cannot go much lower, because the PMOS gate then swings further below ground and the drains reach vtop at the fast corners.
