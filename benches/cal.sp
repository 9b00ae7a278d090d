Kettle-Trim cal: power-up, calibration with the logic in the loop, then held samples
.include $ROOT/spice/kettle_trim.spice

* supply ramp, AGND follows it
vdd vdd 0 pwl(0 0 10u {vdd})
eagnd agnd_src 0 vdd 0 0.5
ragnd agnd_src agnd 1k

* phases at 100 kHz, 200 ns apart, from 20 us
vphi1 phi1_src 0 pulse(0 {vdd} 20.1u 5n 5n 4.795u 10u)
vphi2 phi2_src 0 pulse(0 {vdd} 25.1u 5n 5n 4.795u 10u)
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* input: AGND through calibration and four cycles, then 15%, 50% and 85% for two cycles each
vin vin_src 0 pwl(0 0 10u {vdd/2} 245u {vdd/2} 245.1u {0.15*vdd} 265u {0.15*vdd} 265.1u {vdd/2}
+ 285u {vdd/2} 285.1u {0.85*vdd})
rvin vin_src vin 1k

* reset released 50 us after the ramp, just after a phi1 edge
vrst rst_src 0 pwl(0 0 60.2u 0 60.205u {vdd})

* logic in Icarus, bridged through kit buffers on the stage supply
aadc [rst_src decision phi1] [rst_d decision_d clk_d] to_logic
acal [rst_d decision_d clk_d] [done_d cal_int_d cal_d round_d sign_d mag4_d mag3_d mag2_d mag1_d mag0_d] cal_logic
adac [done_d cal_int_d cal_d round_d sign_d mag4_d mag3_d mag2_d mag1_d mag0_d]
+ [done_a cal_int_a cal_a round_a sign_a mag4_a mag3_a mag2_a mag1_a mag0_a] to_stage
xbcal_int cal_int cal_int_a vdd 0 sg13g2_buf_1
xbcal cal cal_a vdd 0 sg13g2_buf_1
xbround round round_a vdd 0 sg13g2_buf_1
xbsign sign sign_a vdd 0 sg13g2_buf_1
xbmag4 mag4 mag4_a vdd 0 sg13g2_buf_1
xbmag3 mag3 mag3_a vdd 0 sg13g2_buf_1
xbmag2 mag2 mag2_a vdd 0 sg13g2_buf_1
xbmag1 mag1 mag1_a vdd 0 sg13g2_buf_1
xbmag0 mag0 mag0_a vdd 0 sg13g2_buf_1
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model to_stage dac_bridge out_low=0 out_high={vdd}
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_seq_cosim.vvp"]

* the stage into the ADC's 2 pF
Xdut vdd 0 vin vout agnd phi1 phi2 sign mag4 mag3 mag2 mag1 mag0 round cal cal_int decision kettle_trim
Xcload vout 0 cap_cmim w=36.46u l=36.46u

.tran 10n 310u

.control
save vout vin v(done_a) i(vdd) vdd v(sign_a) v(mag4_a) v(mag3_a) v(mag2_a) v(mag1_a) v(mag0_a)
run

* cycle count from release
meas tran vsupply find v(vdd) at=300u
let half = vsupply/2
meas tran t_done when v(done_a)=$&half rise=1
let cycles = (t_done - 60.2u)/10u

* final trim code, positive when sign is set
meas tran code_sign find v(sign_a) at=300u
meas tran code_mag4 find v(mag4_a) at=300u
meas tran code_mag3 find v(mag3_a) at=300u
meas tran code_mag2 find v(mag2_a) at=300u
meas tran code_mag1 find v(mag1_a) at=300u
meas tran code_mag0 find v(mag0_a) at=300u
let magnitude = (16*code_mag4 + 8*code_mag3 + 4*code_mag2 + 2*code_mag1 + code_mag0)/vsupply
let trim_code = magnitude*(2*code_sign/vsupply - 1)

* held samples 100 ns before phi2 falls, inputs where S1 opened
meas tran held_agnd find v(vout) at=249.8u
meas tran in_agnd find v(vin) at=244.8u
meas tran held_low find v(vout) at=269.8u
meas tran in_low find v(vin) at=264.8u
meas tran held_mid find v(vout) at=289.8u
meas tran in_mid find v(vin) at=284.8u
meas tran held_high find v(vout) at=309.8u
meas tran in_high find v(vin) at=304.8u
let offset_signed_mv = 1000*(held_agnd - in_agnd)
let offset_mv = abs(offset_signed_mv)
let error_low = 1000*abs(held_low - in_low)
let error_mid = 1000*abs(held_mid - in_mid)
let error_high = 1000*abs(held_high - in_high)
let held_error_mv = error_low
if error_mid > held_error_mv
  let held_error_mv = error_mid
end
if error_high > held_error_mv
  let held_error_mv = error_high
end

* supply power over the four cycles at AGND after calibration
meas tran idd avg i(vdd) from=210.1u to=250.1u
let power_uw = -1e6*idd*vsupply
print cycles trim_code offset_signed_mv offset_mv held_error_mv power_uw
.endc
.end
