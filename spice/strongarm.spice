* StrongARM comparator

.subckt strongarm inp inm clk decision vdd vss

* Invert the strobe
XCKN clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the tail and four reset gates
XCKP clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS

* Tail
XTAIL tail clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ full gate drive, several times the pair current

* Match the kickback on inm to inp
* The strobe kicks both gates with the same charge, and inp keeps it on the 2 pF of vout. inm
* reaches AGND through about 1 Mohm onto its own 2 pF, so its gate moves by the same voltage and
* the kick stays common mode while the latch decides. A long NMOS held on serves as the
* resistor, because with the kit's rhigh here some transients stopped with 'timestep too small'.
XRISO inm vdd inm_gate vss sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.7 Mohm at AGND (2.1 slow_cold, 0.5 fast_hot)
XCMATCH inm_gate vss cap_cmim w=36.46u l=36.46u $ 2.0 pF, as the load on vout

* Input pair
* PMOS, for its lower threshold mismatch (2.2 mV um against 3.9 mV um for the NMOS)
XINP dp inp tail vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 16 um2: pair sigma 0.78 mV by Pelgrom
XINM dm inm_gate tail vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 16 um2: pair sigma 0.78 mV by Pelgrom

* Latch
XLATP outp outm dp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long enough that the input pair sets the offset
XLATM outm outp dm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long enough that the input pair sets the offset
XLANP outp outm vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ L = 1 um for matching and a low threshold at slow_cold
XLANM outm outp vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ L = 1 um for matching and a low threshold at slow_cold

* Reset to ground while clk is low
XRDP dp clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, to load dp little
XRDM dm clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, to load dm little
XROP outp clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, to load outp little
XROM outm clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, to load outm little

* Isolate the latch outputs
* Inverters keep the load on outp and outm equal whatever the held decision is. The gates of
* a latch fed straight from outp and outm load them unequally, which gave mV of hysteresis.
XIPN reset_b outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light, equal load on outp
XIPP reset_b outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XIMN set_b outm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light, equal load on outm
XIMP set_b outm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS

* Hold the decision in a NAND latch
* inp above inm leaves dm ahead, so outm wins and sets the latch.
XSRQN1 set_q set_b q_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, so twice the inverter
XSRQN2 q_mid held_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, so twice the inverter
XSRQP1 set_q set_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XSRQP2 set_q held_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XSRBN1 held_b reset_b b_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, so twice the inverter
XSRBN2 b_mid set_q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked, so twice the inverter
XSRBP1 held_b reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XSRBP2 held_b set_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size

* Buffer the decision
XOBN decision_b set_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the latch
XOBP decision_b set_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XODN decision decision_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the kit buffer to the logic
XODP decision decision_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS

.ends strongarm
