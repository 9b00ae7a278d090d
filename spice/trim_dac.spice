* Trim DAC
.subckt trim_dac z a agnd sign mag4 mag3 mag2 mag1 mag0 round g4 g3 g2 g1 g0 gr vdd vss
* Minimum inverter for the switch controls
.subckt trim_inv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static control
XMP out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static control
.ends trim_inv

* Transmission gate, on when on is high
* The unit gates sit near AGND, where a minimum switch is subthreshold at slow_cold and its
* threshold spread alone moves its resistance tenfold. L = 1 um gives the lv NMOS its lowest
* threshold and the PMOS at L = 0.3 um takes the other half.
.subckt trim_tg x y on on_b vdd vss wn=1u wp=1u
XMN x on y vss sg13_lv_nmos w={wn} l=1u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size set per instance
XMP x on_b y vdd sg13_lv_pmos w={wp} l=0.3u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ equal width, as in the sampler
.ends trim_tg

* Gate selector of one bit: ref when on, agnd when off
.subckt trim_bit on ref agnd gate vdd vss wn=1u wp=1u
Xinv on on_b vdd vss trim_inv
Xon ref gate on on_b vdd vss trim_tg wn={wn} wp={wp}
Xoff agnd gate on_b on vdd vss trim_tg wn={wn} wp={wp}
.ends trim_bit

* reference string, centred on agnd with taps at plus and minus vdd/32
* A unit is a replica of I1' at 1/26 of its size whose gate steps by vdd/32 from AGND, so it sinks or
* sources its own gm times that step, and the input-referred step stays near vdd/32 over 26
* at every corner. The string's centre is agnd itself, because the off level is agnd: an AGND
* error of 10 mV then changes the two steps by 2.5% each instead of splitting them by 80%.
* 32 equal units of 50 kohm, 0.5 uA in the string
XRT0 vdd top1 vss rhigh w=0.5u l=16.9u
XRT1 top1 top2 vss rhigh w=0.5u l=16.9u
XRT2 top2 top3 vss rhigh w=0.5u l=16.9u
XRT3 top3 top4 vss rhigh w=0.5u l=16.9u
XRT4 top4 top5 vss rhigh w=0.5u l=16.9u
XRT5 top5 top6 vss rhigh w=0.5u l=16.9u
XRT6 top6 top7 vss rhigh w=0.5u l=16.9u
XRT7 top7 top8 vss rhigh w=0.5u l=16.9u
XRT8 top8 top9 vss rhigh w=0.5u l=16.9u
XRT9 top9 top10 vss rhigh w=0.5u l=16.9u
XRT10 top10 top11 vss rhigh w=0.5u l=16.9u
XRT11 top11 top12 vss rhigh w=0.5u l=16.9u
XRT12 top12 top13 vss rhigh w=0.5u l=16.9u
XRT13 top13 top14 vss rhigh w=0.5u l=16.9u
XRT14 top14 hi vss rhigh w=0.5u l=16.9u
XRHI hi agnd vss rhigh w=0.5u l=16.9u $ one unit, vdd/32; 47 kohm seen from the tap
XRLO agnd lo vss rhigh w=0.5u l=16.9u $ one unit, vdd/32
XRB0 lo bottom1 vss rhigh w=0.5u l=16.9u
XRB1 bottom1 bottom2 vss rhigh w=0.5u l=16.9u
XRB2 bottom2 bottom3 vss rhigh w=0.5u l=16.9u
XRB3 bottom3 bottom4 vss rhigh w=0.5u l=16.9u
XRB4 bottom4 bottom5 vss rhigh w=0.5u l=16.9u
XRB5 bottom5 bottom6 vss rhigh w=0.5u l=16.9u
XRB6 bottom6 bottom7 vss rhigh w=0.5u l=16.9u
XRB7 bottom7 bottom8 vss rhigh w=0.5u l=16.9u
XRB8 bottom8 bottom9 vss rhigh w=0.5u l=16.9u
XRB9 bottom9 bottom10 vss rhigh w=0.5u l=16.9u
XRB10 bottom10 bottom11 vss rhigh w=0.5u l=16.9u
XRB11 bottom11 bottom12 vss rhigh w=0.5u l=16.9u
XRB12 bottom12 bottom13 vss rhigh w=0.5u l=16.9u
XRB13 bottom13 bottom14 vss rhigh w=0.5u l=16.9u
XRB14 bottom14 vss vss rhigh w=0.5u l=16.9u

* sign selects the on level: lo sources into z, hi sinks
Xsign sign sign_b vdd vss trim_inv
Xsource lo ref sign sign_b vdd vss trim_tg wn=4u wp=4u $ shared by every bank, so four times the bit switch
Xsink hi ref sign_b sign vdd vss trim_tg wn=4u wp=4u $ as the source switch

* gate selectors, sized to each bank's gate area
Xb4 mag4 ref agnd g4 vdd vss trim_bit wn=2u wp=2u $ twice the others for 19 um2 of unit gate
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
.ends trim_dac
