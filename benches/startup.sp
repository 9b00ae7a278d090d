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

.tran 200n 110u

.control
save vdd vout agnd xdut.xota.a xdut.b
run
meas tran supply_final find v(vdd) at=109u
let threshold = 0.9*supply_final
meas tran t90 when v(vdd)=$&threshold rise=1
meas tran a_final find v(xdut.xota.a) at=109.85u
meas tran agnd_final find v(agnd) at=109.85u
let a_offset_mv = 1000*(a_final - agnd_final)

* compare each cycle with the last one at 20 points a cycle, 0.5 us apart
* Nodes a and b must stay within 5 mV and vout within 1 mV of the same point of the last
* cycle, which holds the clock kicks of the steady state. Settling reads on that 0.5 us grid.
let settled_at = 0
let cycle = 0
while cycle < 10
  let point = 0
  while point < 20
    let t_now = 10u*cycle + 0.35u + 0.5u*point
    let t_last = 100u + 0.35u + 0.5u*point
    meas tran a_now find v(xdut.xota.a) at=$&t_now
    meas tran a_last find v(xdut.xota.a) at=$&t_last
    meas tran b_now find v(xdut.b) at=$&t_now
    meas tran b_last find v(xdut.b) at=$&t_last
    meas tran out_now find v(vout) at=$&t_now
    meas tran out_last find v(vout) at=$&t_last
    if abs(a_now - a_last) > 5m
      let settled_at = t_now + 0.5u
    end
    if abs(b_now - b_last) > 5m
      let settled_at = t_now + 0.5u
    end
    if abs(out_now - out_last) > 1m
      let settled_at = t_now + 0.5u
    end
    let point = point + 1
  end
  let cycle = cycle + 1
end
let settle_us = 1e6*(settled_at - t90)
print settle_us a_offset_mv
.endc
.end
