Kettle-Trim model hold_cap: sampling capacitor and the parasitic capacitance at X in hold
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/phase_driver.spice
.include $ROOT/spice/strongarm.spice
.param cs_w=25.77u cs_l=25.77u

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling
rvin mid vin 1k

* hold phase, normal mode, trim code 0
vphi1 phi1_src 0 0
rphi1 phi1_src phi1 1k
vphi2 phi2_src 0 {vdd}
rphi2 phi2_src phi2 1k
rcal 0 cal 1k
rcalint 0 cal_int 1k
Xclock phi1 phi2 cal cal_int s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b cmp_clk vdd 0 phase_driver
Xsample vin agnd p x vout s1 s1b s2 s2b s3 s3b s4 s4b vdd 0 sampler
Xota x agnd agnd vout b b vdd s5 s5b 0 0 0 0 0 0 0 vdd vdd 0 ota_core
Xcmp vout agnd cmp_clk decision vdd 0 strongarm
Xcload vout 0 cap_cmim w=36.46u l=36.46u

* X takes its DC point from a slow servo through 10 Gohm, as in the hold_loop bench
eservo servo_raw 0 vout agnd 1000
rservo servo_raw servo 1
cservo servo 0 1
rdc servo x 10g

* unit AC current into X, and a lone copy of Cs driven by a unit AC voltage
iinject 0 x dc 0 ac 1
XCREF cref 0 cap_cmim w={cs_w} l={cs_l}
vref cref_src 0 dc 0 ac 1
rref cref_src cref 1m

.control
op
ac lin 1 10k 10k
let omega = 2*pi*10e3
let cs = abs(imag(i(vref)))/omega
let x_re = real(v(x))
let x_im = imag(v(x))
let out_re = real(v(vout))
let out_im = imag(v(vout))
print cs x_re x_im out_re out_im
.endc
.end
