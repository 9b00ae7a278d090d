* Kettle-Trim track-and-hold stage
.include ota_core.spice
.include sampler.spice
.include phase_driver.spice
.include strongarm.spice

.subckt kettle_trim vdd vss vin vout agnd phi1 phi2 sign mag4 mag3 mag2 mag1 mag0 round cal cal_int decision vddt
Xclock phi1 phi2 cal cal_int s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b cmp_clk vdd vss phase_driver
Xsample vin agnd p x vout s1 s1b s2 s2b s3 s3b s4 s4b vdd vss sampler
Xota x agnd agnd vout b b vdd s5 s5b sign mag4 mag3 mag2 mag1 mag0 round vdd vddt vss ota_core
Xcmp vout agnd cmp_clk decision vdd vss strongarm

* output wire from the core to the sampler and the comparator
XCWOUT vout vss cparasitic c=10f
.ends kettle_trim
