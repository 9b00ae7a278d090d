Kettle-Trim linearity: one held sample at each of eight input levels
.include $ROOT/spice/kettle_trim.spice

* supply ramp, AGND follows it
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim vdd vddt 0 $ the trim DAC supply, apart so that its current can be read
eagnd agnd_src 0 vdd 0 0.5
ragnd agnd_src agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling

* phases at 100 kHz from 20 us, normal mode, trim code 0
vphi1 phi1_src 0 pulse(0 {vdd} 20.1u 5n 5n 4.795u 10u)
vphi2 phi2_src 0 pulse(0 {vdd} 25.1u 5n 5n 4.795u 10u)
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k
rcal 0 cal 1k
rcalint 0 cal_int 1k

* input from 15% to 85% of the supply in steps of 10%, each changed during a hold phase
vin vin_src 0 pwl(0 0 10u {0.15*vdd}
+ 37u {0.15*vdd} 37.1u {0.25*vdd} 47u {0.25*vdd} 47.1u {0.35*vdd} 57u {0.35*vdd} 57.1u {0.45*vdd}
+ 67u {0.45*vdd} 67.1u {0.55*vdd} 77u {0.55*vdd} 77.1u {0.65*vdd} 87u {0.65*vdd} 87.1u {0.75*vdd}
+ 97u {0.75*vdd} 97.1u {0.85*vdd})
rvin vin_src vin 1k

* the stage into the ADC's 2 pF
Xdut vdd 0 vin vout agnd phi1 phi2 0 0 0 0 0 0 0 cal cal_int decision vddt kettle_trim
Xcload vout 0 cap_cmim w=36.46u l=36.46u

.tran 200n 110u

.control
save vout vin
run
set tranplot = $curplot
setplot new
set pairplot = $curplot
let inputs = unitvec(8)
let held = unitvec(8)

* inputs where S1 opens, held samples 100 ns before phi2 falls
let k = 0
while k < 8
  set index = "$&k"
  setplot $tranplot
  let t_track = 34.8u + $index*10u
  let t_hold = 39.8u + $index*10u
  meas tran sampled find v(vin) at=$&t_track
  meas tran output find v(vout) at=$&t_hold
  set sampled = "$&sampled"
  set output = "$&output"
  setplot $pairplot
  let inputs[k] = $sampled
  let held[k] = $output
  let k = k + 1
end
wrdata linearity.txt inputs held
.endc
.end
