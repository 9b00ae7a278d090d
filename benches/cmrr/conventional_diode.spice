* Conventional inverter converter
.subckt conventional_diode a z b bo agnd zload vdd vss
* The ports match super_diode, so this converter takes its place in the OTA core.
* b and bo stay unconnected, because a diode connection replaces the aux amplifier. zload drives
* the I6' switch and agnd biases the copy of I6 on z, as in super_diode.

* I2, diode-connected on a, and I2' (a to z)
XMN2 a a vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in super_diode, equal to I1
XMP2 a a vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as in super_diode, equal to I1
XMN2R z a vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in super_diode, equal to I2
XMP2R z a vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as in super_diode, equal to I2

* end dummies of the interleaved strips, as in super_diode
XMN2D1 a vss vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one NMOS finger
XMN2D2 a vss vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one NMOS finger
XMP2D1 a vdd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one PMOS finger
XMP2D2 a vdd vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one PMOS finger

* I6 and I6', diode loads on a and z
XMN6 a a vss vss sg13_lv_nmos w=0.38u l=1.5u as=0.129p ad=0.129p ps=1.44u pd=1.44u $ as in super_diode, so only the aux loop differs
XMP6 a a vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as in super_diode
XMN6R z z loadn vss sg13_lv_nmos w=0.3u l=3.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as in super_diode, sets the first-stage gain
XMP6R z z loadp vdd sg13_lv_pmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as in super_diode

* I6's copy on z, gate at agnd
XMN6C z agnd vss vss sg13_lv_nmos w=0.38u l=1.5u as=0.129p ad=0.129p ps=1.44u pd=1.44u $ as in super_diode
XMP6C z agnd vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as in super_diode

* I6' switch, as in super_diode
XMNZS loadn zload vss vss sg13_lv_nmos w=4u l=0.3u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ as in super_diode
XMPZS loadp zload_b vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ as in super_diode
XMNZI zload_b zload vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as in super_diode
XMPZI zload_b zload vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as in super_diode
.ends conventional_diode
