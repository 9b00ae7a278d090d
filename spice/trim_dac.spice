* Trim DAC
.subckt trim_dac z a agnd sign mag4 mag3 mag2 mag1 mag0 round vdd vss
* Minimum inverter for the switch controls
.subckt trim_inv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static control
XMP out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static control
.ends trim_inv

* Transmission gate, on when on is high
.subckt trim_tg x y on on_b vdd vss
XMN x on y vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives gate capacitance only
XMP x on_b y vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
.ends trim_tg

* Gate selector of one bit: ref when on, agnd when off
.subckt trim_bit on ref agnd gate vdd vss
Xinv on on_b vdd vss trim_inv
Xon ref gate on on_b vdd vss trim_tg
Xoff agnd gate on_b on vdd vss trim_tg
.ends trim_bit

* reference string, taps at vdd/2 and plus or minus vdd/32
* A unit is a replica of I1' at 1/26 of its size whose gate steps by vdd/32, so it sinks or
* sources its own gm times that step, and the input-referred step stays near vdd/32 over 26
* at every corner.
Xrbot lo vss vss rhigh w=0.5u l=254u $ 15 units of 50 kohm, 0.5 uA in the string
Xrlo mid lo vss rhigh w=0.5u l=16.9u $ one unit, vdd/32
Xrhi hi mid vss rhigh w=0.5u l=16.9u $ one unit, vdd/32
Xrtop vdd hi vss rhigh w=0.5u l=254u $ 15 units

* sign selects the on level: lo sources into z, hi sinks
Xsign sign sign_b vdd vss trim_inv
Xsource lo ref sign sign_b vdd vss trim_tg
Xsink hi ref sign_b sign vdd vss trim_tg

* gate selectors
Xb4 mag4 ref agnd g4 vdd vss trim_bit
Xb3 mag3 ref agnd g3 vdd vss trim_bit
Xb2 mag2 ref agnd g2 vdd vss trim_bit
Xb1 mag1 ref agnd g1 vdd vss trim_bit
Xb0 mag0 ref agnd g0 vdd vss trim_bit
Xbr round ref agnd gr vdd vss trim_bit

* binary-weighted units on z, one finger each
* unit NMOS 0.15/4 and PMOS 0.6/1 per finger
XMN4 z g4 vss vss sg13_lv_nmos w=2.4u l=4u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u $ 16 units
XMP4 z g4 vdd vdd sg13_lv_pmos w=9.6u l=1u ng=16 as=2.004p ad=1.824p ps=17.48u pd=15.68u $ 16 units
XMN3 z g3 vss vss sg13_lv_nmos w=1.2u l=4u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u $ 8 units
XMP3 z g3 vdd vdd sg13_lv_pmos w=4.8u l=1u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u $ 8 units
XMN2 z g2 vss vss sg13_lv_nmos w=0.6u l=4u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ 4 units
XMP2 z g2 vdd vdd sg13_lv_pmos w=2.4u l=1u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u $ 4 units
XMN1 z g1 vss vss sg13_lv_nmos w=0.3u l=4u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ 2 units
XMP1 z g1 vdd vdd sg13_lv_pmos w=1.2u l=1u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u $ 2 units
XMN0 z g0 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one unit, 1/26 of I1 in W/L
XMP0 z g0 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one unit, 1/26 of I1 in W/L
* half unit for the rounding step
XMNR z gr vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half a unit by length
XMPR z gr vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half a unit by width

* dummy units on a, gates at AGND
* They carry the idle current of the units on z, which otherwise shifts the offset by up to 50 mV
* at skewed corners.
XMND a agnd vss vss sg13_lv_nmos w=4.65u l=4u ng=31 as=0.906p ad=0.906p ps=16.88u pd=16.88u $ 31 units
XMPD a agnd vdd vdd sg13_lv_pmos w=18.6u l=1u ng=31 as=3.624p ad=3.624p ps=31.28u pd=31.28u $ 31 units
XMNDR a agnd vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half unit
XMPDR a agnd vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half unit

* wires across the unit arrays
Cwz z vss 8f
Cwa a vss 8f
.ends trim_dac
