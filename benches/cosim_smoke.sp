Calibration sequencer d_cosim smoke test

* Drive phi1, reset and a fixed decision pattern
vclk clk 0 pulse(0 0.8 5u 10n 10n 4.99u 10u)
vrst rst_n 0 pwl(0 0 32u 0 32.01u 0.8)
vdec decision 0 pwl(0 0 70u 0 70.01u 0.8 110u 0.8 130u 0.8 130.01u 0 170u 0 170.01u 0.8)

* Pass the sequencer through Icarus, MSB first on both lists
ain [rst_n decision clk] [d_rst_n d_decision d_clk] to_digital
adut [d_rst_n d_decision d_clk]
+ [d_done d_cal_int d_cal d_round d_sign d_mag4 d_mag3 d_mag2 d_mag1 d_mag0] sequencer
aout [d_done d_cal_int d_cal d_round d_sign d_mag4 d_mag3 d_mag2 d_mag1 d_mag0]
+ [done cal_int cal round sign mag4 mag3 mag2 mag1 mag0] to_analog

.model to_digital adc_bridge in_low=0.4 in_high=0.4
.model to_analog dac_bridge out_low=0 out_high=0.8
.model sequencer d_cosim simulation="ivlng" sim_args=["../rtl/cal_seq_cosim.vvp"]

.control
tran 10n 250u

* Count phi1 rising edges from release to done
meas tran release when v(rst_n)=0.4 rise=1
meas tran finish when v(done)=0.4 rise=1
let first_edge = 5u
let period = 10u
let cycles = floor((finish - first_edge) / period) - floor((release - first_edge) / period)
print cycles

* Read the final code
meas tran final_sign find v(sign) at=240u
meas tran final_mag4 find v(mag4) at=240u
meas tran final_mag3 find v(mag3) at=240u
meas tran final_mag2 find v(mag2) at=240u
meas tran final_mag1 find v(mag1) at=240u
meas tran final_mag0 find v(mag0) at=240u
meas tran final_round find v(round) at=240u
meas tran final_cal find v(cal) at=240u
meas tran final_cal_int find v(cal_int) at=240u
let trim_sign = final_sign / 0.8
let trim_mag = (16 * final_mag4 + 8 * final_mag3 + 4 * final_mag2 + 2 * final_mag1 + final_mag0) / 0.8
let round = final_round / 0.8
let cal = final_cal / 0.8
let cal_int = final_cal_int / 0.8
print trim_sign trim_mag round cal cal_int
.endc

.end
