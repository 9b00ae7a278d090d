Kettle-Trim thd: held samples of a 4 kHz sine at 70% of the supply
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

* 4 kHz, 70% of the supply peak to peak, 25 clock cycles a period
vin vin_src 0 sin({vdd/2} {0.35*vdd} 4k 20u)
rvin vin_src vin 1k

* the stage into the ADC's 2 pF
Xdut vdd 0 vin vout agnd phi1 phi2 0 0 0 0 0 0 0 cal cal_int decision vddt kettle_trim
Xcload vout 0 cap_cmim w=36.46u l=36.46u

* KLU is left out, as in the cal bench. On the core with the output PMOS row reordered it needed
* three times the Newton iterations of the default solver for the same time points.
.tran 200n 290u

.control
save vout
run
set tranplot = $curplot
setplot new
set heldplot = $curplot
let held = unitvec(25)

* 25 held samples (one input period) after two settling cycles, 100 ns before phi2 falls
let k = 0
while k < 25
  set index = "$&k"
  setplot $tranplot
  let t_hold = 49.8u + $index*10u
  meas tran output find v(vout) at=$&t_hold
  set output = "$&output"
  setplot $heldplot
  let held[k] = $output
  let k = k + 1
end
wrdata held.txt held
.endc
.end
