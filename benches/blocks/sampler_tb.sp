* Sampler block testbench
.include ../../spice/sampler.spice
.include ../../spice/phase_driver.spice
.include ../../spice/ota_core.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* Phases at 100 kHz, 200 ns apart, behind 1 kohm, normal mode
* phi1 starts high, so the operating point finds x held at AGND.
Vphi1 phi1_src 0 pulse({vdd} 0 5u 2n 2n 5.196u 10u)
Vphi2 phi2_src 0 pulse(0 {vdd} 5.2u 2n 2n 4.8u 10u)
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k
Xdriver phi1 phi2 0 0 s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b cmp_clk vdd 0 phase_driver

* AGND and the input behind 1 kohm
* One level a cycle, set 1 us into the hold before: 50%, 15%, 85%, 15%, 50%, 50%, 15%, 57%.
* At 57% of the supply S1 has its highest resistance at slow_cold.
Vagnd agnd_src 0 {vdd/2}
Ragnd agnd_src agnd 1k
Vin vin_src 0 pwl(0 {0.5*vdd} 6u {0.5*vdd} 6.01u {0.15*vdd} 16u {0.15*vdd} 16.01u {0.85*vdd}
+ 26u {0.85*vdd} 26.01u {0.15*vdd} 36u {0.15*vdd} 36.01u {0.5*vdd} 56u {0.5*vdd} 56.01u {0.15*vdd}
+ 66u {0.15*vdd} 66.01u {0.57*vdd})
Rin vin_src vin 1k

* the OTA core at trim code 0 into the ADC's 2 pF
Xota x agnd agnd out b b vdd s5 s5b 0 0 0 0 0 0 0 vdd vdd 0 ota_core
Xcload out 0 cap_cmim w=36.46u l=36.46u

Xsampler vin agnd p x out s1 s1b s2 s2b s3 s3b s4 s4b vdd 0 sampler

* Feedback factor and Cx in hold
* One copy is driven at p to give Cs / (Cs + Cx), the other is driven with 1 uA at x to give
* Cs + Cx; x takes its DC level from AGND through 1 Gohm. Each x carries the input of an OTA
* core whose output is parked, so that its input stays at a defined bias.
Vbeta_p pb 0 dc {vdd/2} ac 1
Rbeta_x xb agnd_src 1g
Xbeta agnd_src agnd_src pb xb agnd_src 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 sampler
Xbeta_ota xb agnd_src agnd_src outb bb bb vdd vdd 0 0 0 0 0 0 0 0 vdd vdd 0 ota_core
Xbeta_load outb 0 cap_cmim w=36.46u l=36.46u
Vtotal_p pt 0 dc {vdd/2}
Rtotal_x xt agnd_src 1g
Itotal 0 xt dc 0 ac 1u
Xtotal agnd_src agnd_src pt xt agnd_src 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 sampler
Xtotal_ota xt agnd_src agnd_src outt bt bt vdd vdd 0 0 0 0 0 0 0 0 vdd vdd 0 ota_core
Xtotal_load outt 0 cap_cmim w=36.46u l=36.46u

* On-resistance of S1, S2 and S3, 1 mV across each closed switch
Vron_level level 0 {vdd/2}
Vron_s1 level vin_r1 0
Vdrop_s1 p_r1s level 1m
Xron_s1 vin_r1 agnd_src p_r1s xr1 agnd_src vdd 0 vdd 0 0 vdd 0 vdd vdd 0 sampler
Rron_x1 xr1 agnd_src 1g
Vron_s3 level out_r3 0
Vdrop_s3 p_r3s level 1m
Xron_s3 agnd_src agnd_src p_r3s xr3 out_r3 0 vdd 0 vdd vdd 0 0 vdd vdd 0 sampler
Rron_x3 xr3 agnd_src 1g
Vron_s2 agnd_r2 0 {vdd/2}
Vdrop_s2 xr2 agnd_r2 1m
Xron_s2 agnd_src agnd_r2 pr2 xr2 agnd_src 0 vdd vdd 0 0 vdd 0 vdd vdd 0 sampler
Rron_p2 pr2 agnd_src 1g

.control
tran 2n 80u
let supply = v(vdd)[0]
let sweep_low = 0.15 * supply
let sweep_high = 0.85 * supply
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"

* Compare the voltage on Cs with vin - agnd as phi1 falls, as a share of the step
let across = v(p) - v(x)
let source = v(vin_src) - v(agnd_src)
meas tran across_85 find across at=25.0u
meas tran across_15 find across at=35.0u
meas tran across_50 find across at=45.0u
meas tran across_57 find across at=75.0u
meas tran source_85 find source at=25.0u
meas tran source_15 find source at=35.0u
meas tran source_50 find source at=45.0u
meas tran source_57 find source at=75.0u
let settle_85 = abs(across_85 - source_85) / (0.70 * supply)
let settle_15 = abs(across_15 - source_15) / (0.70 * supply)
let settle_50 = abs(across_50 - source_50) / (0.35 * supply)
let settle_57 = abs(across_57 - source_57) / (0.42 * supply)
print settle_15 settle_50 settle_57 settle_85

* Compare the held output 100 ns before phi2 falls with the tracked level
* The last of these cycles tracks AGND after AGND, so its error is the pedestal and the untrimmed
* offset of the OTA at code 0.
meas tran held_85 find v(out) at=29.9u
meas tran held_15 find v(out) at=39.9u
meas tran held_50 find v(out) at=49.9u
meas tran held_last find v(out) at=59.9u
meas tran level_85 find v(vin_src) at=25.0u
meas tran level_15 find v(vin_src) at=35.0u
meas tran level_50 find v(vin_src) at=45.0u
meas tran level_last find v(vin_src) at=55.0u
let held_error_15_mv = (held_15 - level_15) * 1e3
let held_error_50_mv = (held_50 - level_50) * 1e3
let held_error_85_mv = (held_85 - level_85) * 1e3
let pedestal_mv = (held_last - level_last) * 1e3
print held_error_15_mv held_error_50_mv held_error_85_mv pedestal_mv

* Find the charge left on x as S2 opens, with p held through S1
meas tran x_before find v(x) at=54.999u
meas tran x_after find v(x) at=55.006u
meas tran p_before find v(p) at=54.999u
meas tran p_after find v(p) at=55.006u
let step_x = x_after - x_before
let step_p = p_after - p_before
set step_x = "$&step_x"
set step_p = "$&step_p"

* Measure the feedback factor and Cx
ac lin 1 1meg 1meg
let beta = mag(v(xb)) / mag(v(pb))
let c_total = 1u / (2 * pi * 1meg * mag(v(xt)))
let cx_ff = (1 - beta) * c_total * 1e15
let cs_pf = beta * c_total * 1e12
print beta cx_ff cs_pf
let charge_x_fc = (cs_pf * 1e3 * ($step_x - $step_p) + cx_ff * $step_x)
let pedestal_charge_mv = -charge_x_fc / cs_pf
print charge_x_fc pedestal_charge_mv

* Sweep the on-resistance over 15% to 85% of the supply
dc vron_level $sweep_low $sweep_high 5m
let ron_s1 = 1m / abs(i(vron_s1))
let ron_s3 = 1m / abs(i(vron_s3))
let ron_s1_max_kohm = vecmax(ron_s1) / 1e3
let ron_s3_max_kohm = vecmax(ron_s3) / 1e3
let ron_s2_kohm = 1m / abs(i(vdrop_s2)[0]) / 1e3
print ron_s1_max_kohm ron_s3_max_kohm ron_s2_kohm
.endc

.end
