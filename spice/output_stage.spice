* Class-AB output stage
.subckt output_stage z out agnd rst rst_b vdd vss
* I5 inputs
* The NMOS on z drives a mirror rather than the output, because at fast_hot it is strongly inverted
* and would leave saturation above 25% output. The output NMOS runs at a lower inversion level instead
* (gm/Id about 10 /V at fast_hot against 5), which holds the gain at 25% output within about 4 dB
* of mid-supply.
XMN5 za z vss vss sg13_lv_nmos w=0.15u l=3.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel, little gate area on z; sets the hold crossover with XMP5
XMP5 out z sp vdd sg13_lv_pmos w=0.64u l=1u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ drives the output directly; 0.8 of the width that trips with XMN5 near AGND, for the hold loop's margin

* pull-down mirrors, XMP7 with XMP7M matched, XMN5O at 0.8 of XMN7
* Both output currents are 0.8 of those at which XMN5 and a 0.8 um XMP5 balance, so z rests where
* I6' carries nothing and the hold crossover falls by 0.8 at every corner, which keeps the hold
* loop's margin at the set-side full-scale code. The ratio sits in the NMOS pair, whose row has room
* for a second strip. XMP5's narrow-width shift is then not matched, which moves the offset at x by
* about -0.3 mV at the fs crossings.
XMP7 za za vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um2 for matching, which sets the spread of the hold crossover
XMP7M ga za vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to XMP7
XMN7 ga ga vss vss sg13_lv_nmos w=0.5u l=2.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate near 0.3 V at every corner; small to keep the pole at ga fast
XMN5O out ga vss vss sg13_lv_nmos w=0.4u l=2.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 0.8 of XMN7, as XMP5 is of the width that balances; long for output resistance

* output devices off in track
* With both off, S6 alone parks the load, and z rests wherever the first stage puts it.
XMN5G ga rst vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum switch to a rail
XMP5G sp rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a few kohm in hold, far below 1/gm of XMP5

* S6, out to agnd through the park resistor in track
* The resistor limits the current that the load's charge draws from AGND to about 4 uA, so AGND
* moves by at most about 4 mV through its 1 kohm source whatever its decoupling. The load still
* settles to AGND within 1 mV in under 3 us at slow_cold.
XMN6S out rst pk vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L = 1 um conducts best at mid-rail, about 60 kohm at slow_cold
XMP6S out rst_b pk vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal width, as in S3
XR6A pk pr vss rhigh w=0.5u l=16.9u $ a trim string unit, 72 to 153 kohm for both over the corners
XR6B pr agnd vss rhigh w=0.5u l=16.9u $ a trim string unit

.ends output_stage
