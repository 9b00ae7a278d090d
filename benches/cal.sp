Kettle-Trim cal: power-up, calibration with the logic in the loop, then held samples
.include $ROOT/spice/kettle_trim.spice

* supply ramp, AGND follows it at agnd_offset from mid-supply
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim vdd vddt 0 $ the trim DAC supply, apart so that its current can be read
bagnd agnd_src 0 v = 0.5*v(vdd) + agnd_offset
ragnd agnd_src agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling

* phases at 100 kHz, 200 ns apart, from 20 us
vphi1 phi1_src 0 pulse(0 {vdd} 20.1u 5n 5n 4.795u 10u)
vphi2 phi2_src 0 pulse(0 {vdd} 25.1u 5n 5n 4.795u 10u)
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* input: AGND through calibration and one cycle, then input_low, 50% and input_high for a cycle each
vin vin_src 0 pwl(0 0 10u {vdd/2+agnd_offset} 175u {vdd/2+agnd_offset} 175.1u {input_low*vdd} 185u {input_low*vdd}
+ 185.1u {vdd/2} 195u {vdd/2} 195.1u {input_high*vdd})
rvin vin_src vin 1k

* reset released 10 us after the ramp, just after the first phi1 edge
vrst rst_src 0 pwl(0 0 20.2u 0 20.205u {vdd})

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
Xdut vdd 0 vin vout agnd phi1 phi2 sign mag4 mag3 mag2 mag1 mag0 round cal cal_int decision vddt kettle_trim
Xcload vout 0 cap_cmim w=36.46u l=36.46u

* KLU is not used: with the redrawn core it ran over 13 minutes at typical against 5 without it.
* ngspice's own charge tolerance, in place of the configuration's 1e-13 (see the truncation tolerance)
.options chgtol=1e-14
.tran 200n 210u

.control
save vout vin agnd agnd_src decision phi1 xdut.cmp_clk xdut.xcmp.outp xdut.xcmp.outm v(done_a) i(vdd) i(vtrim) vdd v(sign_a) v(mag4_a) v(mag3_a) v(mag2_a) v(mag1_a)
+ v(mag0_a) v(round_a) xdut.x xdut.xota.trim_hi xdut.xota.trim_lo xdut.xota.trim_gr
+ xdut.xota.trim_g4 xdut.xota.trim_g3 xdut.xota.trim_g2 xdut.xota.trim_g1 xdut.xota.trim_g0
+ xdut.xota.trim_ga4 xdut.xota.trim_ga3 xdut.xota.trim_ga2 xdut.xota.trim_ga1 xdut.xota.trim_ga0

* truncation tolerance of 7 in place of the 1 that ngspice sets for the XSPICE bridges and logic
* With chgtol 1e-13 about one run in 25 stopped with timestep too small at a phase edge at every
* truncation tolerance tried (1 to 7), and with 3e-14 one of the sign-off draws did. ngspice's own
* chgtol with a tolerance of 7 takes about the time of 1e-13 with 1.
set xtrtol=7
run

* cycle count from release
meas tran vsupply find v(vdd) at=205u
let half = vsupply/2
meas tran t_done when v(done_a)=$&half rise=1
let cycles = (t_done - 20.2u)/10u

* final trim code, positive when sign is set
meas tran code_sign find v(sign_a) at=205u
meas tran code_mag4 find v(mag4_a) at=205u
meas tran code_mag3 find v(mag3_a) at=205u
meas tran code_mag2 find v(mag2_a) at=205u
meas tran code_mag1 find v(mag1_a) at=205u
meas tran code_mag0 find v(mag0_a) at=205u
let magnitude = (16*code_mag4 + 8*code_mag3 + 4*code_mag2 + 2*code_mag1 + code_mag0)/vsupply
let trim_code = magnitude*(2*code_sign/vsupply - 1)

* held samples 100 ns before phi2 falls, inputs where S1 opened
meas tran held_agnd find v(vout) at=179.8u
meas tran in_agnd find v(vin) at=174.8u
meas tran held_low find v(vout) at=189.8u
meas tran in_low find v(vin) at=184.8u
meas tran held_mid find v(vout) at=199.8u
meas tran in_mid find v(vin) at=194.8u
meas tran held_high find v(vout) at=209.8u
meas tran in_high find v(vin) at=204.8u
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

* supply power over the cycle at AGND after calibration, and the trim DAC's share of it
* The other blocks draw only switching current, so the share of the stage is close to that of the core.
meas tran idd avg i(vdd) from=170.1u to=180.1u
meas tran itrim avg i(vtrim) from=170.1u to=180.1u
let power_uw = -1e6*idd*vsupply
let dac_share_pct = -100*itrim/idd

* AGND's largest excursion from its source over the held samples after calibration
let agnd_error = v(agnd) - v(agnd_src)
meas tran agnd_high max agnd_error from=170.1u to=210u
meas tran agnd_low min agnd_error from=170.1u to=210u
let agnd_excursion_mv = 1000*agnd_high
if -1000*agnd_low > agnd_excursion_mv
  let agnd_excursion_mv = -1000*agnd_low
end
* x outside the rails at the start of each normal hold after calibration
meas tran x_max max v(xdut.x) from=175u to=210u
meas tran x_min min v(xdut.x) from=175u to=210u
let x_excursion_mv = 1000*(x_max - vsupply)
if -1000*x_min > x_excursion_mv
  let x_excursion_mv = -1000*x_min
end

* check every trial: unit gates against their taps at the strobe, and the decision against the offset at x
* A bit's gate on z goes to the high tap with sign clear and to the low tap with sign set, its twin
* on a the other way, and both rest at AGND when the bit is off. The error is in percent of the
* tap's step from AGND, so the string's own mismatch does not count as settling.
* A trial's offset e is x minus AGND at the end of its reset cycle, less x minus AGND once S2 has
* opened in the integrate cycle (the pedestal that the search trims with it), and y is vout minus
* AGND as phi2 falls, where the strobe starts. A line fitted to y against e over the trials that
* stay off the rails crosses zero at the decision threshold referred to x.
let gate_settle_pct = 0
let decision_time_ns = 0
let decision_slack_ns = 1e3
let undecided_trials = 0
let latch_split = abs(v(xdut.xcmp.outp) - v(xdut.xcmp.outm))
let threshold_trials = 0
let decision_errors = 0
let sum_e = 0
let sum_y = 0
let sum_ee = 0
let sum_ey = 0
let trial = 0
while trial < 6
  let t_reset_end = 59.85u + 20u*trial
  let t_released = 65.05u + 20u*trial
  let t_strobe = 69.9u + 20u*trial
  let t_latched = 70.05u + 20u*trial
  let t_gap = 69.8u + 20u*trial
  meas tran x_end find v(xdut.x) at=$&t_reset_end
  meas tran agnd_end find v(agnd) at=$&t_reset_end
  meas tran x_released find v(xdut.x) at=$&t_released
  meas tran agnd_released find v(agnd) at=$&t_released
  meas tran out_strobe find v(vout) at=$&t_strobe
  meas tran agnd_strobe find v(agnd) at=$&t_strobe
  meas tran latched find v(decision) at=$&t_latched
  meas tran sign_now find v(sign_a) at=$&t_strobe
  let e = (x_end - agnd_end) - (x_released - agnd_released)
  let y = out_strobe - agnd_strobe
  if abs(y) < 0.25*vsupply
    let threshold_trials = threshold_trials + 1
    let sum_e = sum_e + e
    let sum_y = sum_y + y
    let sum_ee = sum_ee + e*e
    let sum_ey = sum_ey + e*y
  end
  if abs(e) > 0.2m
    if (latched > half) <> (e > 0)
      let decision_errors = decision_errors + 1
    end
  end

  * decision time from the strobe to the latch's outputs split by half the supply, and what is left before phi1
  * An input that lies within a fraction of a millivolt of the threshold at the strobe can hold the
  * latch balanced through the whole gap, and the logic then keeps the previous decision. Such a trial
  * splits the latch only at a later strobe or never, so it is counted apart and left out of the times.
  meas tran t_clock when v(xdut.cmp_clk)=$&half rise=1 td=$&t_gap
  meas tran t_phi1 when v(phi1)=$&half rise=1 td=$&t_gap
  let t_split = 0
  meas tran t_split when latch_split=$&half rise=1 td=$&t_gap
  let decided = 0
  if t_split > t_clock
    if t_split < t_phi1
      let decided = 1
    end
  end
  if decided
    let decision_ns = 1e9*(t_split - t_clock)
    let slack_ns = 1e9*(t_phi1 - t_split)
    if decision_ns > decision_time_ns
      let decision_time_ns = decision_ns
    end
    if slack_ns < decision_slack_ns
      let decision_slack_ns = slack_ns
    end
  else
    let undecided_trials = undecided_trials + 1
  end
  meas tran tap_high find v(xdut.xota.trim_hi) at=$&t_strobe
  meas tran tap_low find v(xdut.xota.trim_lo) at=$&t_strobe
  let step_v = (tap_high - tap_low)/2
  if sign_now > half
    let level_z = tap_low
    let level_a = tap_high
  else
    let level_z = tap_high
    let level_a = tap_low
  end
  foreach bit 4 3 2 1 0
    meas tran gate_z find v(xdut.xota.trim_g{$bit}) at=$&t_strobe
    meas tran gate_a find v(xdut.xota.trim_ga{$bit}) at=$&t_strobe
    meas tran bit_now find v(mag{$bit}_a) at=$&t_strobe
    if bit_now > half
      let gate_error = 100*max(abs(gate_z - level_z), abs(gate_a - level_a))/step_v
    else
      let gate_error = 100*max(abs(gate_z - agnd_strobe), abs(gate_a - agnd_strobe))/step_v
    end
    if gate_error > gate_settle_pct
      let gate_settle_pct = gate_error
    end
  end
  meas tran gate_z find v(xdut.xota.trim_gr) at=$&t_strobe
  let gate_error = 100*abs(gate_z - agnd_strobe)/step_v
  if gate_error > gate_settle_pct
    let gate_settle_pct = gate_error
  end
  let trial = trial + 1
end

if undecided_trials = trial
  echo "cal: no trial's latch decided within the gap, so no decision time"
  let decision_time_ns = -1
  let decision_slack_ns = -1
end
print cycles trim_code offset_signed_mv offset_mv held_error_mv power_uw
print dac_share_pct agnd_excursion_mv x_excursion_mv gate_settle_pct threshold_trials decision_errors
print decision_time_ns decision_slack_ns undecided_trials
if threshold_trials > 1
  let slope = (threshold_trials*sum_ey - sum_e*sum_y)/(threshold_trials*sum_ee - sum_e*sum_e)
  let x_threshold_mv = -1000*(sum_y - slope*sum_e)/(threshold_trials*slope)
  let integration_gain = slope
  print x_threshold_mv integration_gain
else
  echo "cal: fewer than two trials stayed off the rails, so no decision threshold"
end
.endc
.end
