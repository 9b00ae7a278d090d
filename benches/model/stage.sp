Kettle-Trim model stage: held offset and slew of the stage at trim code 0
.include $ROOT/spice/kettle_trim.spice

* supply ramp, AGND follows it
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim vdd vddt 0 $ the trim DAC supply, apart so that its current can be read
eagnd agnd_src 0 vdd 0 0.5
ragnd agnd_src agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling

* phases at 100 kHz from 20 us, normal mode
vphi1 phi1_src 0 pulse(0 {vdd} 20.1u 5n 5n 4.795u 10u)
vphi2 phi2_src 0 pulse(0 {vdd} 25.1u 5n 5n 4.795u 10u)
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k
rcal 0 cal 1k
rcalint 0 cal_int 1k

* input at AGND for two cycles, then 85% and 15% of the supply for a cycle each
vin vin_src 0 pwl(0 0 10u {vdd/2} 35.1u {vdd/2} 35.2u {0.85*vdd} 45.1u {0.85*vdd} 45.2u {0.15*vdd})
rvin vin_src vin 1k

* the stage into the ADC's 2 pF
Xdut vdd 0 vin vout agnd phi1 phi2 0 0 0 0 0 0 0 cal cal_int decision vddt kettle_trim
Xcload vout 0 cap_cmim w=36.46u l=36.46u

.tran 50n 60u

.control
save vout vin agnd
run
meas tran held_agnd find v(vout) at=39.8u
meas tran in_agnd find v(vin) at=34.8u
meas tran held_high find v(vout) at=49.8u
meas tran in_high find v(vin) at=44.8u
meas tran held_low find v(vout) at=59.8u
meas tran in_low find v(vin) at=54.8u

* fastest edge of vout in the two holds that start from AGND
let slope = deriv(v(vout))
meas tran rise max slope from=45.2u to=49.8u
meas tran fall min slope from=55.2u to=59.8u
let slew_v_per_us = rise/1e6
if -fall < rise
  let slew_v_per_us = -fall/1e6
end
print held_agnd in_agnd held_high in_high held_low in_low slew_v_per_us
.endc
.end
