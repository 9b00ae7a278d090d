* Phase driver block testbench
.include ../../spice/phase_driver.spice
.include ../../spice/sampler.spice
.include ../../spice/strongarm.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vdriver vdd_driver 0 {vdd}

* Phases at 100 kHz, 200 ns apart, behind 1 kohm
Vphi1 phi1_src 0 pulse(0 {vdd} 0.2u 2n 2n 4.8u 10u)
Vphi2 phi2_src 0 pulse(0 {vdd} 5.2u 2n 2n 4.8u 10u)
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k

* Mode from the logic, 3 ns after phi1 rises, through the kit buffers
* Cycles 0 and 1 normal, 2 reset, 3 integrate, 4 reset, 5 integrate, 6 and 7 normal
Vcal cal_src 0 pwl(0 0 20.203u 0 20.204u {vdd} 60.203u {vdd} 60.204u 0)
Vcal_int cal_int_src 0 pwl(0 0 30.203u 0 30.204u {vdd} 40.203u {vdd} 40.204u 0
+ 50.203u 0 50.204u {vdd} 60.203u {vdd} 60.204u 0)
Xcalbuf cal cal_src vdd 0 sg13g2_buf_1
Xcal_intbuf cal_int cal_int_src vdd 0 sg13g2_buf_1

Xdriver phi1 phi2 cal cal_int s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b cmp_clk vdd_driver 0 phase_driver

* Loads: the sampler switches, S5 in the OTA and the comparator
Vagnd agnd_src 0 {vdd/2}
Ragnd agnd_src agnd 1k
Vin vin_src 0 {vdd/2}
Rin vin_src vin 1k
Rout agnd out 1k
Xcx x 0 cap_cmim w=6.3u l=6.3u $ 60 fF, the OTA input
Xsampler vin agnd p x out s1 s1b s2 s2b s3 s3b s4 s4b vdd 0 sampler
* gates of the park switches inside the OTA, as estimated wire and gate loads
Xcs5 s5 0 cparasitic c=5f
Xcs5b s5b 0 cparasitic c=5f
Xcmp agnd agnd cmp_clk decision vdd 0 strongarm

.control
tran 2n 80u

* Set the thresholds
let v50 = v(vdd)[0] / 2
let v10 = v(vdd)[0] / 10
let v90 = v(vdd)[0] * 0.9

* Measure the local delay, S2 to S1 in normal mode and S2 to S4 in a reset cycle
meas tran delay_s2_s1 trig v(s2) val=$&v50 fall=1 td=14.9u targ v(s1) val=$&v50 fall=1 td=14.9u
meas tran delay_s2_s4 trig v(s2) val=$&v50 fall=1 td=24.9u targ v(s4) val=$&v50 fall=1 td=24.9u

* Check that S2 is off before S1 and S4 start to open
meas tran s2_off when v(s2)=$&v10 fall=1 td=14.9u
meas tran s2b_off when v(s2b)=$&v90 rise=1 td=14.9u
meas tran s1_opens when v(s1)=$&v90 fall=1 td=14.9u
meas tran s1b_opens when v(s1b)=$&v10 rise=1 td=14.9u
meas tran s2_off_reset when v(s2)=$&v10 fall=1 td=24.9u
meas tran s2b_off_reset when v(s2b)=$&v90 rise=1 td=24.9u
meas tran s4_opens when v(s4)=$&v90 fall=1 td=24.9u
meas tran s4b_opens when v(s4b)=$&v10 rise=1 td=24.9u

* Time the switches from phi1 into phi2, cycle 1
meas tran s1_off when v(s1)=$&v10 fall=1 td=14.9u
meas tran s1b_off when v(s1b)=$&v90 rise=1 td=14.9u
meas tran s5_off when v(s5)=$&v10 fall=1 td=14.9u
meas tran s5b_off when v(s5b)=$&v90 rise=1 td=14.9u
meas tran s3_on when v(s3)=$&v10 rise=1 td=14.9u
meas tran s3b_on when v(s3b)=$&v90 fall=1 td=14.9u

* Time the switches from phi2 into phi1, cycle 1 into 2
meas tran s3_off when v(s3)=$&v10 fall=1 td=19.9u
meas tran s3b_off when v(s3b)=$&v90 rise=1 td=19.9u
meas tran s2_on when v(s2)=$&v10 rise=1 td=19.9u
meas tran s2b_on when v(s2b)=$&v90 fall=1 td=19.9u
meas tran s4_on when v(s4)=$&v10 rise=1 td=19.9u
meas tran s4b_on when v(s4b)=$&v90 fall=1 td=19.9u
meas tran s5_on when v(s5)=$&v10 rise=1 td=19.9u
meas tran s5b_on when v(s5b)=$&v90 fall=1 td=19.9u

* Measure the edges, 10% to 90%
meas tran rise_s1 trig v(s1) val=$&v10 rise=1 td=10u targ v(s1) val=$&v90 rise=1 td=10u
meas tran fall_s1 trig v(s1) val=$&v90 fall=1 td=10u targ v(s1) val=$&v10 fall=1 td=10u
meas tran rise_s1b trig v(s1b) val=$&v10 rise=1 td=10u targ v(s1b) val=$&v90 rise=1 td=10u
meas tran fall_s1b trig v(s1b) val=$&v90 fall=1 td=10u targ v(s1b) val=$&v10 fall=1 td=10u
meas tran rise_s2 trig v(s2) val=$&v10 rise=1 td=10u targ v(s2) val=$&v90 rise=1 td=10u
meas tran fall_s2 trig v(s2) val=$&v90 fall=1 td=10u targ v(s2) val=$&v10 fall=1 td=10u
meas tran rise_s2b trig v(s2b) val=$&v10 rise=1 td=10u targ v(s2b) val=$&v90 rise=1 td=10u
meas tran fall_s2b trig v(s2b) val=$&v90 fall=1 td=10u targ v(s2b) val=$&v10 fall=1 td=10u
meas tran rise_s3 trig v(s3) val=$&v10 rise=1 td=10u targ v(s3) val=$&v90 rise=1 td=10u
meas tran fall_s3 trig v(s3) val=$&v90 fall=1 td=10u targ v(s3) val=$&v10 fall=1 td=10u
meas tran rise_s3b trig v(s3b) val=$&v10 rise=1 td=10u targ v(s3b) val=$&v90 rise=1 td=10u
meas tran fall_s3b trig v(s3b) val=$&v90 fall=1 td=10u targ v(s3b) val=$&v10 fall=1 td=10u
meas tran rise_s4 trig v(s4) val=$&v10 rise=1 td=20u targ v(s4) val=$&v90 rise=1 td=20u
meas tran fall_s4 trig v(s4) val=$&v90 fall=1 td=20u targ v(s4) val=$&v10 fall=1 td=20u
meas tran rise_s4b trig v(s4b) val=$&v10 rise=1 td=20u targ v(s4b) val=$&v90 rise=1 td=20u
meas tran fall_s4b trig v(s4b) val=$&v90 fall=1 td=20u targ v(s4b) val=$&v10 fall=1 td=20u
meas tran rise_s5 trig v(s5) val=$&v10 rise=1 td=10u targ v(s5) val=$&v90 rise=1 td=10u
meas tran fall_s5 trig v(s5) val=$&v90 fall=1 td=10u targ v(s5) val=$&v10 fall=1 td=10u
meas tran rise_s5b trig v(s5b) val=$&v10 rise=1 td=10u targ v(s5b) val=$&v90 rise=1 td=10u
meas tran fall_s5b trig v(s5b) val=$&v90 fall=1 td=10u targ v(s5b) val=$&v10 fall=1 td=10u
meas tran rise_cmp trig v(cmp_clk) val=$&v10 rise=1 td=30u targ v(cmp_clk) val=$&v90 rise=1 td=30u
meas tran fall_cmp trig v(cmp_clk) val=$&v90 fall=1 td=30u targ v(cmp_clk) val=$&v10 fall=1 td=30u

* Look for a pulse on S5 or S1 and a gap in S2 or S4 at the mode changes
meas tran integ_settled when v(xdriver.integ_b)=$&v50 fall=1 td=30.1u
meas tran park_set_rises when v(xdriver.phi1_late)=$&v50 rise=1 td=30.1u
meas tran peak_s5 max v(s5) from=30.19u to=31u
meas tran peak_s1 max v(s1) from=20.19u to=21u
meas tran low_s4 min v(s4) from=40.19u to=41u
meas tran low_s2_reset min v(s2) from=40.19u to=41u
meas tran low_s2_normal min v(s2) from=60.19u to=61u
meas tran peak_cmp_idle max v(cmp_clk) from=0 to=30u
meas tran low_cmp_integrate min v(cmp_clk) from=35.4u to=39.8u

* Average the driver's supply current over one cycle in each mode
meas tran current_normal avg i(Vdriver) from=10u to=20u
meas tran current_reset avg i(Vdriver) from=40u to=50u
meas tran current_integrate avg i(Vdriver) from=50u to=60u
let supply = v(vdd)[0]

let delay_s2_s1_ns = delay_s2_s1 * 1e9
let delay_s2_s4_ns = delay_s2_s4 * 1e9
let latest_s2 = (s2_off + s2b_off + abs(s2_off - s2b_off)) / 2
let earliest_s1 = (s1_opens + s1b_opens - abs(s1_opens - s1b_opens)) / 2
let order_s2_s1_ns = (earliest_s1 - latest_s2) * 1e9
let latest_s2_reset = (s2_off_reset + s2b_off_reset + abs(s2_off_reset - s2b_off_reset)) / 2
let earliest_s4 = (s4_opens + s4b_opens - abs(s4_opens - s4b_opens)) / 2
let order_s2_s4_ns = (earliest_s4 - latest_s2_reset) * 1e9
print delay_s2_s1_ns delay_s2_s4_ns order_s2_s1_ns order_s2_s4_ns

* Take the later gate of a switch going off and the earlier coming on
let off_s1 = (s1_off + s1b_off + abs(s1_off - s1b_off)) / 2
let off_s5 = (s5_off + s5b_off + abs(s5_off - s5b_off)) / 2
let on_s3 = (s3_on + s3b_on - abs(s3_on - s3b_on)) / 2
let off_s3 = (s3_off + s3b_off + abs(s3_off - s3b_off)) / 2
let on_s2 = (s2_on + s2b_on - abs(s2_on - s2b_on)) / 2
let on_s4 = (s4_on + s4b_on - abs(s4_on - s4b_on)) / 2
let on_s5 = (s5_on + s5b_on - abs(s5_on - s5b_on)) / 2
let nonoverlap_s1_s3_ns = (on_s3 - off_s1) * 1e9
let nonoverlap_s2_s3_ns = (on_s3 - latest_s2) * 1e9
let nonoverlap_s5_s3_ns = (on_s3 - off_s5) * 1e9
let nonoverlap_s3_s2_ns = (on_s2 - off_s3) * 1e9
let nonoverlap_s3_s4_ns = (on_s4 - off_s3) * 1e9
let nonoverlap_s3_s5_ns = (on_s5 - off_s3) * 1e9
print nonoverlap_s1_s3_ns nonoverlap_s2_s3_ns nonoverlap_s5_s3_ns
print nonoverlap_s3_s2_ns nonoverlap_s3_s4_ns nonoverlap_s3_s5_ns

let rise_s1_ns = rise_s1 * 1e9
let fall_s1_ns = fall_s1 * 1e9
let rise_s1b_ns = rise_s1b * 1e9
let fall_s1b_ns = fall_s1b * 1e9
let rise_s2_ns = rise_s2 * 1e9
let fall_s2_ns = fall_s2 * 1e9
let rise_s2b_ns = rise_s2b * 1e9
let fall_s2b_ns = fall_s2b * 1e9
let rise_s3_ns = rise_s3 * 1e9
let fall_s3_ns = fall_s3 * 1e9
let rise_s3b_ns = rise_s3b * 1e9
let fall_s3b_ns = fall_s3b * 1e9
let rise_s4_ns = rise_s4 * 1e9
let fall_s4_ns = fall_s4 * 1e9
let rise_s4b_ns = rise_s4b * 1e9
let fall_s4b_ns = fall_s4b * 1e9
let rise_s5_ns = rise_s5 * 1e9
let fall_s5_ns = fall_s5 * 1e9
let rise_s5b_ns = rise_s5b * 1e9
let fall_s5b_ns = fall_s5b * 1e9
let rise_cmp_clk_ns = rise_cmp * 1e9
let fall_cmp_clk_ns = fall_cmp * 1e9
print rise_s1_ns fall_s1_ns rise_s1b_ns fall_s1b_ns rise_s2_ns fall_s2_ns rise_s2b_ns fall_s2b_ns
print rise_s3_ns fall_s3_ns rise_s3b_ns fall_s3b_ns rise_s4_ns fall_s4_ns rise_s4b_ns fall_s4b_ns
print rise_s5_ns fall_s5_ns rise_s5b_ns fall_s5b_ns rise_cmp_clk_ns fall_cmp_clk_ns

let glitch_s5_mv = peak_s5 * 1e3
let glitch_s1_mv = peak_s1 * 1e3
let gap_s4_mv = (supply - low_s4) * 1e3
let gap_s2_reset_mv = (supply - low_s2_reset) * 1e3
let gap_s2_normal_mv = (supply - low_s2_normal) * 1e3
let glitch_cmp_clk_mv = peak_cmp_idle * 1e3
let gap_cmp_clk_mv = (supply - low_cmp_integrate) * 1e3
let cal_int_slack_ns = (park_set_rises - integ_settled) * 1e9
print glitch_s5_mv glitch_s1_mv gap_s4_mv gap_s2_reset_mv gap_s2_normal_mv glitch_cmp_clk_mv gap_cmp_clk_mv
print cal_int_slack_ns

let current_normal_na = -current_normal * 1e9
let current_reset_na = -current_reset * 1e9
let current_integrate_na = -current_integrate * 1e9
let power_normal_nw = current_normal_na * supply
let power_reset_nw = current_reset_na * supply
let power_integrate_nw = current_integrate_na * supply
print current_normal_na current_reset_na current_integrate_na
print power_normal_nw power_reset_nw power_integrate_nw
.endc

.end
