Kettle-Trim startup: supply ramp with the stage clocked and the input at AGND
.include $ROOT/spice/kettle_trim.spice

* supply ramps from 0 in 10 us, AGND and the phases follow it
vdd vdd 0 pwl(0 0 10u {vdd})
vtrim vdd vddt 0 $ the trim DAC supply, apart so that its current can be read
eagnd agnd_src 0 vdd 0 0.5
ragnd agnd_src agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling
rvin agnd_src vin 1k
vclock1 clock1 0 pulse(0 1 0.1u 5n 5n 4.795u 10u)
vclock2 clock2 0 pulse(0 1 5.1u 5n 5n 4.795u 10u)
bphi1 phi1_src 0 v = v(vdd)*v(clock1)
bphi2 phi2_src 0 v = v(vdd)*v(clock2)
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k
rcal 0 cal 1k
rcalint 0 cal_int 1k

* trim code 0, into the ADC's 2 pF
Xdut vdd 0 vin vout agnd phi1 phi2 0 0 0 0 0 0 0 cal cal_int decision vddt kettle_trim
Xcload vout 0 cap_cmim w=36.46u l=36.46u

.tran 10n 110u

.control
save vdd vout agnd xdut.xota.a
run
set tranplot = $curplot
meas tran supply_final find v(vdd) at=109u
let threshold = 0.9*supply_final
meas tran t90 when v(vdd)=$&threshold rise=1
set t90 = "$&t90"

* held output and node a at the end of each hold phase
meas tran held_final find v(vout) at=109.8u
meas tran a_final find v(xdut.xota.a) at=109.8u
meas tran agnd_final find v(agnd) at=109.8u
set held_final = "$&held_final"
set a_final = "$&a_final"
let a_offset_mv = 1000*(a_final - agnd_final)
set a_offset_mv = "$&a_offset_mv"

* settled from the first sample after which every sample stays in its band
let settled_at = 109.8u
let k = 10
while k >= 0
  let t_hold = 9.8u + k*10u
  meas tran held find v(vout) at=$&t_hold
  meas tran node_a find v(xdut.xota.a) at=$&t_hold
  let out_error = abs(held - $held_final)
  let a_error = abs(node_a - $a_final)
  if out_error > 1m
    break
  end
  if a_error > 5m
    break
  end
  let settled_at = t_hold
  let k = k - 1
end
let settle_us = 1e6*(settled_at - $t90)
print settle_us
echo "a_offset_mv = $a_offset_mv"
.endc
.end
