* Kettle-Trim sampler

.subckt sampler vin agnd p x out s1 s1b s2 s2b s3 s3b s4 s4b vdd vss

* Sampling capacitor, 1.000 pF at cap_typ
* The top plate (PLUS) goes to x and the Metal5 bottom plate (MINUS) to p. The bottom plate
* carries most of the plate-to-substrate capacitance, and on p it only loads the driven side,
* while every femtofarad on x lowers the feedback factor.
XCS x p cap_cmim w=25.77u l=25.77u

* Plate and wiring estimates
* The kit's cap_cmim model has no plate parasitics: about 8 fF from the 660 um2 Metal5 plate to
* substrate, 1 fF from the top-plate feed, and short wires on p and x.
XCPLATEP p vss cparasitic c=8f
XCWIREP p vss cparasitic c=4f
XCPLATEX x vss cparasitic c=1f
XCWIREX x vss cparasitic c=5f

* S1, vin to p
* Near mid-supply at slow_cold the lv NMOS conducts best at L = 1 um (reverse short-channel
* effect, about 100 times the current of L = 0.13 um), and the PMOS at L = 0.3 um covers the
* upper range. Worst on-resistance at slow_cold is about 135 kohm, near 57% of the supply.
XS1N vin s1 p vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1P vin s1b p vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* S2, x to agnd
* Small, because its charge is the pedestal. The NMOS (about 260 kohm at slow_cold) carries the
* current; the PMOS width is set so its overlap charge cancels the NMOS charge left on x.
XS2N x s2 agnd vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P x s2b agnd vdd sg13_lv_pmos w=1.6u l=0.3u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* S3, p to out
* It sits inside the hold loop, so it is 2.5 times S1: about 55 kohm worst case at slow_cold,
* which puts its pole with the charge on p well above the hold crossover.
XS3N out s3 p vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS3P out s3b p vdd sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* S4, agnd to p
* Used only in calibration, where p moves by no more than the offset
XS4N agnd s4 p vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4P agnd s4b p vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends sampler
