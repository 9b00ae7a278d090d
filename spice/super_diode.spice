* Super-diode converter
.subckt super_diode a z b bo agnd zload vdd vss
* I2 (b to a) and I2' (b to z), equal to I1
XMN2 a b vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to I1, so the mirror needs no ratio
XMP2 a b vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ equal to I1
XMN2R z b vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to I2
XMP2R z b vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ equal to I2

* aux amplifier I3, I4 (diode), I4', I3' from node a to bo
* Its gm against the I2 gates on b sets the loop's unity-gain frequency, about 5 times the hold
* crossover at 1 pF. Short channels keep the pole at n3 well above that frequency.
* I4' and I3' are 1.3 times longer than I4 and I3, which lowers the loop's crossover away from the
* poles at a and n3 without loading a. Both keep the same ratio, so bo still balances at a = agnd.
XMN3 n3 a vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, a fifth of I1's NMOS current
XMP3 n3 a vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short channel keeps the n3 pole fast
XMN4 n3 n3 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to I3, diode load
XMP4 n3 n3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to I3
XMN4R bo n3 vss vss sg13_lv_nmos w=0.15u l=1.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ I4 at 1.3 times the length, slower loop
XMP4R bo n3 vdd vdd sg13_lv_pmos w=0.5u l=0.65u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ I4 at 1.3 times the length, slower loop
XMN3R bo agnd vss vss sg13_lv_nmos w=0.15u l=1.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to I4', balances bo
XMP3R bo agnd vdd vdd sg13_lv_pmos w=0.5u l=0.65u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to I4', balances bo

* I6 and I6', diode loads on a and z
* I6' sets the first-stage gain near 7, which lifts the pole at z above 5 times the hold crossover.
* I6 is twice as large, because the dummy trim units load a, and the pole at a must stay
* above the super-diode loop's unity-gain frequency.
XMN6 a a vss vss sg13_lv_nmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice I6 prime, about a quarter of I1's NMOS current
XMP6 a a vdd vdd sg13_lv_pmos w=3.2u l=1u as=1.088p ad=1.088p ps=7.08u pd=7.08u $ twice I6 prime
XMN6R z z vss vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 1/7 of I1's NMOS current, first-stage gain near 7
XMP6R z z vdd vdd sg13_lv_pmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ equal to the I6' NMOS in W/L ratio
.ends super_diode
