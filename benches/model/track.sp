Kettle-Trim model track: track-phase time constant of the sampler against input level
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/phase_driver.spice
.include $ROOT/spice/strongarm.spice

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling

* input through the bench's 1 kohm, level set per point, unit AC
vin vin_src 0 dc {vdd/2} ac 1
rvin vin_src vin 1k

* track phase, normal mode, trim code 0
vphi1 phi1_src 0 {vdd}
rphi1 phi1_src phi1 1k
vphi2 phi2_src 0 0
rphi2 phi2_src phi2 1k
rcal 0 cal 1k
rcalint 0 cal_int 1k
Xclock phi1 phi2 cal cal_int s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b cmp_clk vdd 0 phase_driver
Xsample vin agnd p x vout s1 s1b s2 s2b s3 s3b s4 s4b vdd 0 sampler
Xota x agnd agnd vout b b vdd s5 s5b 0 0 0 0 0 0 0 vdd vdd 0 ota_core
Xcmp vout agnd cmp_clk decision vdd 0 strongarm
Xcload vout 0 cap_cmim w=36.46u l=36.46u

.control
op
let supply = v(vdd)
set supply = $&supply

* time constant from the phase of the voltage across Cs at 100 kHz, 1/H = 1 + j omega tau
foreach fraction 0.06 0.10 0.14 0.18 0.22 0.26 0.30 0.34 0.38 0.42 0.46 0.50 0.54 0.58 0.62 0.66 0.70 0.74 0.78 0.82 0.86 0.90 0.94
  let level = $fraction*$supply
  set level_text = $&level
  alter vin dc = $&level
  ac lin 1 100k 100k
  let inverse = 1/(v(p) - v(x))
  let tau = imag(inverse)/(2*pi*100e3)
  let gain = mag(v(p) - v(x))
  echo "track $level_text $&tau $&gain"
end
.endc
.end
