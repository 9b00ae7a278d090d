* Input pair
.subckt input_pair x agnd a z vdd vss
* I1 (x to a)
XMN1 a x vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS at 16 times the NMOS width trips at AGND at typical
XMP1 a x vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* I1' (agnd to z), equal to I1
XMN1R z agnd vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1R z agnd vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends input_pair
