* OTA core with the conventional converter
.include ../../spice/input_pair.spice
.include conventional_diode.spice
.include ../../spice/output_stage.spice
.include ../../spice/trim_dac.spice

.subckt ota_conventional inm inp agnd out b bo zload rst rst_b sign mag4 mag3 mag2 mag1 mag0 round vdd vddt vss
Xpair inm inp a z vdd vss input_pair
Xdiode a z b bo agnd zload vdd vss conventional_diode
Xout z out agnd rst rst_b vdd vss output_stage
Xtrim z a agnd sign mag4 mag3 mag2 mag1 mag0 round trim_hi trim_lo trim_g4 trim_g3 trim_g2 trim_g1 trim_g0 trim_gr
+ trim_ga4 trim_ga3 trim_ga2 trim_ga1 trim_ga0 vddt vss trim_dac
.ends ota_conventional
