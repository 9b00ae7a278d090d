* Sampler

.subckt sampler vin agnd p x out s1 s1b s2 s2b s3 s3b s4 s4b vdd vss

* Sampling capacitor
* The top plate (PLUS) goes to x and the Metal5 bottom plate (MINUS) to p. The bottom plate
* carries most of the capacitance to substrate, which only loads the driven side on p, while
* every femtofarad on x lowers the feedback factor.
XCS x p cap_cmim w=25.77u l=25.77u $ 1.000 pF at cap_typ

* Estimated parasitics
* The kit's cap_cmim model has no plate parasitics.
XCPLATEP p vss cparasitic c=8f $ 660 um2 Metal5 plate over substrate
XCWIREP p vss cparasitic c=4f $ wiring to S1, S3 and S4
XCPLATEX x vss cparasitic c=1f $ top-plate feed
XCWIREX x vss cparasitic c=5f $ wire to the OTA input

* S1, vin to p
* Near mid-supply the lv NMOS conducts best at L = 1 um, where its threshold is lowest (reverse
* short-channel effect), about 100 times the current of L = 0.13 um at slow_cold. The PMOS at
* L = 0.3 um takes the upper range.
XS1N vin s1 p vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 233 kohm worst (57% of supply, slow_cold)
XS1P vin s1b p vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal widths give the lowest worst case for the area

* S2, x to agnd
XS2N x s2 agnd vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 256 kohm at slow_cold; small, since its charge is the pedestal
XS2P x s2b agnd vdd sg13_lv_pmos w=1.6u l=0.3u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ overlap charge cancels what the NMOS leaves on x

* S3, p to out
XS3N out s3 p vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ in the hold loop: 26 kohm worst at slow_cold
XS3P out s3b p vdd sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal widths, as in S1

* S4, agnd to p
XS4N agnd s4 p vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ calibration only, where p moves by the offset alone
XS4P agnd s4b p vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ completes the gate; its charge lands on p

.ends sampler
