* Phase driver
.subckt phase_driver phi1 phi2 cal cal_int s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b cmp_clk vdd vss
* Inverter, default size for logic
.subckt phase_driver_inverter a y vdd vss wn=0.5u wp=1u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size set per instance
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ twice the NMOS, for even edges at 0.75 V
.ends phase_driver_inverter

* Two-input NAND
.subckt phase_driver_nand a b y vdd vss
XNA y a mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, so twice the inverter
XNB mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, so twice the inverter
XPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the inverter
XPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the inverter
.ends phase_driver_nand

* Three-input NAND
.subckt phase_driver_nand3 a b c y vdd vss
XNA y a upper vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of three
XNB upper b lower vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of three
XNC lower c vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of three
XPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the inverter
XPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the inverter
XPC y c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the inverter
.ends phase_driver_nand3

* Two-input NOR
.subckt phase_driver_nor a b y vdd vss
XNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the inverter
XNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the inverter
XPA mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so twice the inverter
XPB y b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, so twice the inverter
.ends phase_driver_nor

* Delay stage
* Long channels make the stage slow and nearly independent of the corner, because the lv NMOS
* threshold falls as the channel gets longer.
.subckt phase_driver_delay a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ four stages give 8 ns or more at every corner
XP y a vdd vdd sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS, for even edges
.ends phase_driver_delay


* Buffer the phases
XIPHI1 phi1 phi1_b vdd vss phase_driver_inverter
XIPHI1E phi1_b phi1e vdd vss phase_driver_inverter
XIPHI2 phi2 phi2_b vdd vss phase_driver_inverter
XIPHI2E phi2_b phi2_buf vdd vss phase_driver_inverter

* Delay phi1e into phi1d
XD1 phi1e delay1 vdd vss phase_driver_delay
XD2 delay1 delay2 vdd vss phase_driver_delay
XD3 delay2 delay3 vdd vss phase_driver_delay
XD4 delay3 delay4 vdd vss phase_driver_delay
XIDLY1 delay4 phi1d_b vdd vss phase_driver_inverter
XIDLY2 phi1d_b phi1d vdd vss phase_driver_inverter

* Decode the mode
XNINTEG cal cal_int integ_b vdd vss phase_driver_nand
XIINTEG integ_b integ vdd vss phase_driver_inverter
XICAL cal cal_b vdd vss phase_driver_inverter

* Drive S1 on phi1d outside calibration
XNS1 phi1d cal_b s1_n vdd vss phase_driver_nand
XIS1 s1_n s1_p vdd vss phase_driver_inverter
XDS1 s1_n s1 vdd vss phase_driver_inverter wn=1u wp=2u $ 2 um2 of S1 NMOS gate
XDS1B s1_p s1b vdd vss phase_driver_inverter wn=0.5u wp=1u

* Delay phi2 for the S3 release
XD7 phi2_buf delay7 vdd vss phase_driver_delay
XD8 delay7 delay8 vdd vss phase_driver_delay
XD9 delay8 delay9 vdd vss phase_driver_delay
XD10 delay9 phi2d vdd vss phase_driver_delay
XNHOLD phi2_buf phi2d hold_n vdd vss phase_driver_nor
XIHOLD hold_n phi2_hold vdd vss phase_driver_inverter

* Close S2 and S4 in calibration whenever phi2 is low
* They close as phi2 falls, while S3 still holds the loop, so x never floats with the OTA open
* loop at the start of an integrate cycle.
XNS4A phi2_b cal_int s4_w vdd vss phase_driver_nor
XNS4B cal_b s4_w s4_p vdd vss phase_driver_nor
XIS4 s4_p s4_n vdd vss phase_driver_inverter
XDS4 s4_n s4 vdd vss phase_driver_inverter wn=0.5u wp=1u
XDS4B s4_p s4b vdd vss phase_driver_inverter wn=0.5u wp=1u

* Drive S2 on phi1e, and with S4 in reset cycles
* In an integrate cycle S2 opens on phi1e exactly as in track, so its charge lands on x and the
* search trims it with the offset. s2b lags s2 by one inverter. A skew of 2 ns moves the pedestal
* by at most 0.14 mV.
XNS2A s4_n integ s2_hold vdd vss phase_driver_nor
XNS2 phi1e s2_hold s2_n vdd vss phase_driver_nor
XIS2 s2_n s2_p vdd vss phase_driver_inverter
XDS2 s2_n s2 vdd vss phase_driver_inverter wn=0.5u wp=1u
XDS2B s2_p s2b vdd vss phase_driver_inverter wn=0.5u wp=1u

* Drive S3 on phi2 outside integrate cycles, once the park is released
* S3 opens four delay stages after phi2 falls, after S2 and S4 have closed.
XNS3 phi2_hold integ_b s5b s3_n vdd vss phase_driver_nand3
XIS3 s3_n s3_p vdd vss phase_driver_inverter
XDS3 s3_n s3 vdd vss phase_driver_inverter wn=2u wp=4u $ 10 um2 of S3 NMOS gate
XDS3B s3_p s3b vdd vss phase_driver_inverter wn=1u wp=2u $ 3 um2 of S3 PMOS gate

* Drive the park (s5, s5b) from phi1 until phi2 rises
* The park holds through the gap after phi1, so vout stays at AGND while S1 or S2 opening moves p
* and x. In an integrate cycle the park holds vout at AGND until phi2, so the integration starts
* from AGND after S2's charge has landed. Two more delay stages after phi1d set the latch 10 ns
* or more after phi1 rises. phi2 clears it.
XD5 phi1d delay5 vdd vss phase_driver_delay
XD6 delay5 phi1_late vdd vss phase_driver_delay
XNS5 phi1_late park_set_b vdd vss phase_driver_inverter
XLS5A park_set_b park_b park vdd vss phase_driver_nand
XLS5B phi2_b park park_b vdd vss phase_driver_nand
XDS5 park_b s5 vdd vss phase_driver_inverter wn=1u wp=2u $ S6 NMOS gate and the output stage's off switches
XDS5B park s5b vdd vss phase_driver_inverter wn=1u wp=2u $ S6 PMOS gate

* Strobe the comparator after phi2 of integrate cycles
* The strobe spans the gap from phi2 falling to phi1 rising, after 4.8 us of integration, and the
* decision is held for the logic's phi1 edge. The park latch keeps it out of the gap after phi1.
XNGAP phi1e phi2_buf gap vdd vss phase_driver_nor
XNCMP gap park_b integ cmp_n vdd vss phase_driver_nand3
XDCMP cmp_n cmp_clk vdd vss phase_driver_inverter wn=1u wp=2u $ comparator clock input

* Output wires, about 50 um each
XCW1 s1 vss cparasitic c=5f
XCW1B s1b vss cparasitic c=5f
XCW2 s2 vss cparasitic c=5f
XCW2B s2b vss cparasitic c=5f
XCW3 s3 vss cparasitic c=5f
XCW3B s3b vss cparasitic c=5f
XCW4 s4 vss cparasitic c=5f
XCW4B s4b vss cparasitic c=5f
XCW5 s5 vss cparasitic c=5f
XCW5B s5b vss cparasitic c=5f
XCWCMP cmp_clk vss cparasitic c=5f

.ends phase_driver
