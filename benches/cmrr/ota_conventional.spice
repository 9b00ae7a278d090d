* OTA core with the conventional converter
.include ../../spice/input_pair.spice
.include conventional_diode.spice
.include ../../spice/output_stage.spice
.include ../../spice/trim_dac.spice

.subckt ota_conventional inm inp agnd out b bo rst rst_b sign mag4 mag3 mag2 mag1 mag0 round vdd vss
Xpair inm inp a z vdd vss input_pair
Xdiode a z b bo agnd vdd vss conventional_diode
Xout z out agnd rst rst_b vdd vss output_stage
Xtrim z a agnd sign mag4 mag3 mag2 mag1 mag0 round vdd vss trim_dac
.ends ota_conventional
