* Super-diode converter
.subckt super_diode a z b bo agnd zload vdd vss
* I2 (b to a) and I2' (b to z), equal to I1
XMN2 a b vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to I1, so the mirror needs no ratio
XMP2 a b vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ equal to I1
XMN2R z b vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to I2
XMP2R z b vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ equal to I2

* end dummies of the interleaved strips, off, on the a diffusion at each end
XMN2D1 a vss vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one NMOS finger
XMN2D2 a vss vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one NMOS finger
XMP2D1 a vdd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one PMOS finger
XMP2D2 a vdd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one PMOS finger

* aux amplifier I3, I4 (diode), I4', I3' from node a to bo
* Every aux device is made of fingers of one NMOS (0.15/2) and one PMOS (1/0.2), and the four
* inverters must match. I3 and I4 have two fingers, I4' and I3' one, so bo still balances at
* a = agnd. The long NMOS carries the current at the cold corners and the short PMOS at the hot
* ones, so the loop's crossover follows the hold crossover across the corners. The aux offset
* moves node a off AGND and I6's conductance with it, which sets the margin's spread at
* slow_cold, but the pole at a limits the gate area that I3 may add.
XMN3 n3 a vss vss sg13_lv_nmos w=0.3u l=2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ two aux fingers, twice the area of I3' for less offset
XMP3 n3 a vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two aux fingers, short for the steep hot-corner current
XMN4 n3 n3 vss vss sg13_lv_nmos w=0.3u l=2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ equal to I3, diode load
XMP4 n3 n3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ equal to I3
XMN4R bo n3 vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one aux finger, half of I4
XMP4R bo n3 vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one aux finger, half of I4
XMN3R bo agnd vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to I4', balances bo
XMP3R bo agnd vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to I4', balances bo

* I6 and I6', diode loads on a and z
* I6' sets the first-stage gain near 7, which lifts the pole at z above 5 times the hold
* crossover. I6 carries about 2.5 times its current, because the trim units and the wiring of the
* drawn core load a (44 fF), and the pole at a must stay above the super-diode loop's unity-gain
* frequency. At twice I6' the drawn core left 48 deg on the worst of 16 draws.
XMN6 a a vss vss sg13_lv_nmos w=0.38u l=1.5u as=0.129p ad=0.129p ps=1.44u pd=1.44u $ 2.5 times I6 prime, about a third of I1's NMOS current
XMP6 a a vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ short channel, little gate area on a

* I6' from the output stage's input devices
* I6' is sized as two of XMN5 and two of the 0.8 um PMOS that balances it, the ratio at which the
* output stage balances, so it carries no current there and z rests there with x at AGND. The
* balance point then reaches x only through the output conductances on z, not through I6'.
XMN6R z z loadn vss sg13_lv_nmos w=0.3u l=3.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice XMN5 in one finger, about 1/7 of I1's NMOS current
XMP6R z z loadp vdd sg13_lv_pmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ twice the PMOS that balances XMN5, one finger for the width of the PMOS row

* I6's idle current on z
* Where I6 trips off AGND, as at the skewed corners, its idle current at AGND has nothing to match
* it on z, so z gets an equal copy of I6 with its gate at agnd. The copy has no switch and stays on
* with zload low, where it still balances I6.
XMN6C z agnd vss vss sg13_lv_nmos w=0.38u l=1.5u as=0.129p ad=0.129p ps=1.44u pd=1.44u $ equal to I6
XMP6C z agnd vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ equal to I6

* I6' switch, on while zload is high
* The switches sit in the sources at the rails, so they add no capacitance on z and see the
* full supply as gate drive. Their resistance stays under 1.3% of 1/gm of I6' at every corner.
XMNZS loadn zload vss vss sg13_lv_nmos w=4u l=0.3u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ about 0.6 kohm, under 0.5% of 1/gm of the I6' NMOS
XMPZS loadp zload_b vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ about 1 kohm, under 1.3% of 1/gm of the I6' PMOS
XMNZI zload_b zload vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static control
XMPZI zload_b zload vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static control
.ends super_diode
