* Kettle-Trim StrongARM comparator

.subckt strongarm inp inm clk decision vdd vss

* Invert the strobe
XCKN clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCKP clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tail
XTAIL tail clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Match the kickback on inm to inp
* The strobe kicks both gates by the same charge, and inp keeps it on the 2 pF of vout. inm
* reaches AGND through 1 Mohm onto its own 2 pF, so its gate moves by the same voltage.
XRISO inm inm_gate vss rhigh w=0.5u l=33.8u b=9
XCMATCH inm_gate vss cap_cmim w=36.46u l=36.46u

* Input pair
* PMOS for its lower threshold mismatch (2.2 mV um against 3.9 for the NMOS)
XINP dp inp tail vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XINM dm inm_gate tail vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Latch
XLATP outp outm dp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLATM outm outp dm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLANP outp outm vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLANM outm outp vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset to ground while clk is low
XRDP dp clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDM dm clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XROP outp clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XROM outm clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hold the decision in a NOR latch
* inp above inm leaves dm ahead, so outm wins and sets the latch.
XSRQN set_q outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSRQM set_q held_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSRQP1 q_mid outp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRQP2 set_q held_b q_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRBN held_b outm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSRBM held_b set_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSRBP1 b_mid outm vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRBP2 held_b set_q b_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Buffer the decision
XOBN decision_b set_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOBP decision_b set_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XODN decision decision_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XODP decision decision_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends strongarm
