* Input pair
.subckt input_pair x agnd a z vdd vss
* I1 (x to a)
XMN1 a x vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L = 1 um for gain near 57 and 3.9 mV sigma of threshold
* PMOS at 16 times the NMOS width trips at AGND at typical
XMP1 a x vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ Wp/Wn of 16 trips at AGND at typical, four 4 um fingers

* I1' (agnd to z), equal to I1
XMN1R z agnd vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to I1
XMP1R z agnd vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ equal to I1

* end dummies of the interleaved strips, off, on the a diffusion at each end
XMND1 a vss vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one NMOS finger
XMND2 a vss vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one NMOS finger
XMPD1 a vdd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one PMOS finger
XMPD2 a vdd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one PMOS finger
.ends input_pair
