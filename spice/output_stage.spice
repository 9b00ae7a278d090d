* Class-AB output stage
.subckt output_stage z out rst rst_b vdd vss
* I5 at about 1/10 of I1's NMOS current at typical
* The long NMOS and short PMOS keep the gate area on z small, so the z pole stays clear of the crossover.
XMN5 out z vss vss sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel, little gate area on z
XMP5 out z vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short channel, trips near AGND with the NMOS

* S5, z to out in track
XMN5S z rst out vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum switch, far below 1/gm5
XMP5S z rst_b out vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch

* output wire to the sampler and the comparator
Cwout out vss 10f
.ends output_stage
