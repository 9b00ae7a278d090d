* Trim DAC
.subckt trim_dac z a agnd sign mag4 mag3 mag2 mag1 mag0 round hi lo g4 g3 g2 g1 g0 gr ga4 ga3 ga2 ga1 ga0 vdd vss
* Minimum gates for the switch controls
.subckt trim_inv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static control
XMP out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static control
.ends trim_inv

.subckt trim_nand in1 in2 out vdd vss
XMN1 out in1 mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static control
XMN2 mid in2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, static control
XMP1 out in1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static control
XMP2 out in2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static control
.ends trim_nand

* Transmission gate, on when on is high
* The unit gates sit near AGND, where a minimum switch is subthreshold at slow_cold and its
* threshold spread alone moves its resistance tenfold. L = 1 um gives the lv NMOS its lowest
* threshold and the PMOS at L = 0.3 um takes the other half.
.subckt trim_tg x y on on_b vdd vss
XMN x on y vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ every switch, 0.08 us on an MSB gate at slow_cold with -3 sigma
XMP x on_b y vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal width, as in the sampler
.ends trim_tg

* Decoder of one bit: up when on with sign clear, down when on with sign set
.subckt trim_decode on sign sign_b up up_b down down_b on_b vdd vss
Xinv on on_b vdd vss trim_inv
Xnand_up on sign_b up_b vdd vss trim_nand
Xinv_up up_b up vdd vss trim_inv
Xnand_down on sign down_b vdd vss trim_nand
Xinv_down down_b down vdd vss trim_inv
.ends trim_decode

* Gate selector: high tap when up, low tap when down, agnd when off
.subckt trim_select up up_b down down_b on on_b high low agnd gate vdd vss
Xup high gate up up_b vdd vss trim_tg
Xdown low gate down down_b vdd vss trim_tg
Xoff agnd gate on_b on vdd vss trim_tg
.ends trim_select

* One bit: its bank on z and its twin bank on a step in opposite directions
.subckt trim_bit on sign sign_b hi lo agnd gate gate_a vdd vss
Xdecode on sign sign_b up up_b down down_b on_b vdd vss trim_decode
Xz up up_b down down_b on on_b hi lo agnd gate vdd vss trim_select
Xa up up_b down down_b on on_b lo hi agnd gate_a vdd vss trim_select
.ends trim_bit

* Rounding bit: one unit on z alone, half a step
.subckt trim_round on sign sign_b hi lo agnd gate vdd vss
Xdecode on sign sign_b up up_b down down_b on_b vdd vss trim_decode
Xz up up_b down down_b on on_b hi lo agnd gate vdd vss trim_select
.ends trim_round

* reference string of 32 matched rhigh units, centred on agnd, taps one unit either side
* The off level is agnd itself, so an AGND error moves both on levels with it and cannot split
* the two signs' steps.
XRT0 vdd top1 vss rhigh w=0.5u l=16.9u $ 0.5 uA in the string at typical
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
XRHI hi agnd vss rhigh w=0.5u l=16.9u $ one unit, vdd/32; about 50 kohm seen from the tap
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

* bit selectors
* A bit's gates on z and on a step vdd/32 from agnd in opposite directions. The even part of the
* unit's current law then cancels between the banks, and sinks and sources stay equal at skewed
* corners. A single bank stepped by 2 vdd/32 split them by 30% at typical. Each gate has its own
* switch from each tap, so a bit that turns on cannot pull another bit's gate.
Xsign sign sign_b vdd vss trim_inv
Xb4 mag4 sign sign_b hi lo agnd g4 ga4 vdd vss trim_bit
Xb3 mag3 sign sign_b hi lo agnd g3 ga3 vdd vss trim_bit
Xb2 mag2 sign sign_b hi lo agnd g2 ga2 vdd vss trim_bit
Xb1 mag1 sign sign_b hi lo agnd g1 ga1 vdd vss trim_bit
Xb0 mag0 sign sign_b hi lo agnd g0 ga0 vdd vss trim_bit
Xbr round sign sign_b hi lo agnd gr vdd vss trim_round

* binary-weighted units on z, one finger each
* Every unit on z and on a is the same NMOS 0.15/9.6 and PMOS 0.25/1 finger, and all 64 must match.
XMN4 z g4 vss vss sg13_lv_nmos w=2.4u l=9.6u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u $ 16 units
XMP4 z g4 vdd vdd sg13_lv_pmos w=4u l=1u ng=16 as=0.835p ad=0.76p ps=11.18u pd=10.08u $ 16 units
XMN3 z g3 vss vss sg13_lv_nmos w=1.2u l=9.6u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u $ 8 units
XMP3 z g3 vdd vdd sg13_lv_pmos w=2u l=1u ng=8 as=0.455p ad=0.38p ps=6.14u pd=5.04u $ 8 units
XMN2 z g2 vss vss sg13_lv_nmos w=0.6u l=9.6u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ 4 units
XMP2 z g2 vdd vdd sg13_lv_pmos w=1u l=1u ng=4 as=0.265p ad=0.19p ps=3.62u pd=2.52u $ 4 units
XMN1 z g1 vss vss sg13_lv_nmos w=0.3u l=9.6u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ 2 units
XMP1 z g1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=2 as=0.17p ad=0.095p ps=2.36u pd=1.26u $ 2 units
XMN0 z g0 vss vss sg13_lv_nmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one unit, 1/64 of I1 in W/L, for under 20% of the core current
XMP0 z g0 vdd vdd sg13_lv_pmos w=0.25u l=1u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ one unit, 1/64 of I1 in W/L, for under 20% of the core current
XMNR z gr vss vss sg13_lv_nmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ rounding unit, stepped on z alone for half a step
XMPR z gr vdd vdd sg13_lv_pmos w=0.25u l=1u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ rounding unit, stepped on z alone for half a step

* twin banks on a
* At code 0 they carry the idle current of the units on z, which otherwise shifts the offset by
* up to 50 mV at skewed corners.
XMNA4 a ga4 vss vss sg13_lv_nmos w=2.4u l=9.6u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u $ 16 units
XMPA4 a ga4 vdd vdd sg13_lv_pmos w=4u l=1u ng=16 as=0.835p ad=0.76p ps=11.18u pd=10.08u $ 16 units
XMNA3 a ga3 vss vss sg13_lv_nmos w=1.2u l=9.6u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u $ 8 units
XMPA3 a ga3 vdd vdd sg13_lv_pmos w=2u l=1u ng=8 as=0.455p ad=0.38p ps=6.14u pd=5.04u $ 8 units
XMNA2 a ga2 vss vss sg13_lv_nmos w=0.6u l=9.6u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u $ 4 units
XMPA2 a ga2 vdd vdd sg13_lv_pmos w=1u l=1u ng=4 as=0.265p ad=0.19p ps=3.62u pd=2.52u $ 4 units
XMNA1 a ga1 vss vss sg13_lv_nmos w=0.3u l=9.6u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ 2 units
XMPA1 a ga1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=2 as=0.17p ad=0.095p ps=2.36u pd=1.26u $ 2 units
XMNA0 a ga0 vss vss sg13_lv_nmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one unit
XMPA0 a ga0 vdd vdd sg13_lv_pmos w=0.25u l=1u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ one unit
XMNAR a agnd vss vss sg13_lv_nmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ the rounding unit's twin, held at agnd
XMPAR a agnd vdd vdd sg13_lv_pmos w=0.25u l=1u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ the rounding unit's twin, held at agnd
.ends trim_dac
