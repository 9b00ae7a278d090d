* Class-AB output stage
.subckt output_stage z out agnd rst rst_b vdd vss
* I5 at about 1/10 of I1's NMOS current at typical
* The long NMOS and short PMOS keep the gate area on z small, so the z pole stays clear of the crossover.
XMN5 out z vss vss sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel, little gate area on z
XMP5 out z vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short channel, trips near AGND with the NMOS

* S5, z to out in track
XMN5S z rst out vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum switch, far below 1/gm5
XMP5S z rst_b out vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch

* S6, out to agnd in track
* It parks the load at AGND within phi1 at every corner, which I5 alone cannot do at slow_cold,
* so the step on x at the start of hold stays inside the rails.
XMN6S out rst agnd vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L = 1 um conducts best at mid-rail, about 60 kohm at slow_cold
XMP6S out rst_b agnd vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal width, as in S3
.ends output_stage
