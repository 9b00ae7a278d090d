Kettle-Trim hold_loop: hold-phase loop gain broken at vout
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/phase_driver.spice
.include $ROOT/spice/strongarm.spice
.param cload=2p zload_on=1

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling
rvin mid vin 1k

* hold phase, normal mode, held by the phase driver
vphi1 phi1_src 0 0
rphi1 phi1_src phi1 1k
vphi2 phi2_src 0 {vdd}
rphi2 phi2_src phi2 1k
rcal 0 cal 1k
rcalint 0 cal_int 1k

* I6' load switch, in while zload_on is 1
vzload zload_src 0 {zload_on*vdd}
rzload zload_src zload 1k

* trim code from static sources
vsign sign 0 0
vmag mag 0 0

* the stage, with the OTA output brought out for the probe
Xclock phi1 phi2 cal cal_int s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b cmp_clk vdd 0 phase_driver
Xsample vin agnd p x vout s1 s1b s2 s2b s3 s3b s4 s4b vdd 0 sampler
Xota x agnd agnd ota b b zload s5 s5b sign mag mag mag mag mag 0 vdd vdd 0 ota_core
Xcmp vout agnd cmp_clk decision vdd 0 strongarm
* side of a square cap_cmim of cload, from its area and edge capacitance
.param load_farad={cload}
.param load_side={(sqrt(2.56e-20 + 6e-3*load_farad) - 1.6e-10)/3e-3}
Xcload vout 0 cap_cmim w={load_side} l={load_side}

* X takes its DC point through 10 Gohm from a slow bench servo that holds vout at AGND
* Off-switch leakage into X reaches tens of pA at fast_hot, so a plain resistor from vout
* would leave the output at a rail. The servo's pole at 0.16 Hz keeps it out of the loop above 1 kHz.
eservo servo_raw 0 vout agnd 1000
rservo servo_raw servo 1
cservo servo 0 1
rdc servo x 10g

* Middlebrook probe between the OTA output and its loads
vprobe ota vout dc 0 ac 0
iprobe 0 vout dc 0 ac 0

* KLU, which halves the time of the operating points and AC sweeps here
.options klu
.control
op
let supply = v(vdd)
set vhigh = $&supply

* code 0, then +31 (sign set) and -31

alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1k 1g
let tv = -v(ota)/v(vout)
set tvplot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let ti = -i(vprobe)/(i(vprobe) + 1)
let tvv = {$tvplot}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*unwrap(cphase(t))
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc_0 when tdb=0
meas ac phase_0 find tph at=fc_0
let pm_code0_deg = 180 + phase_0
set pm_code0_deg = $&pm_code0_deg
let crossover_mhz = fc_0/1e6
set crossover_mhz = $&crossover_mhz

alter vsign dc = $vhigh
alter vmag dc = $vhigh
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1k 1g
let tv = -v(ota)/v(vout)
set tvplot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let ti = -i(vprobe)/(i(vprobe) + 1)
let tvv = {$tvplot}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*unwrap(cphase(t))
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc_p31 when tdb=0
meas ac phase_p31 find tph at=fc_p31
let pm_plus31_deg = 180 + phase_p31
set pm_plus31_deg = $&pm_plus31_deg
let crossover_plus31_mhz = fc_p31/1e6
set crossover_plus31_mhz = $&crossover_plus31_mhz

alter vsign dc = 0
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1k 1g
let tv = -v(ota)/v(vout)
set tvplot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let ti = -i(vprobe)/(i(vprobe) + 1)
let tvv = {$tvplot}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*unwrap(cphase(t))
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc_m31 when tdb=0
meas ac phase_m31 find tph at=fc_m31
let pm_minus31_deg = 180 + phase_m31
set pm_minus31_deg = $&pm_minus31_deg
let crossover_minus31_mhz = fc_m31/1e6
set crossover_minus31_mhz = $&crossover_minus31_mhz

* margin over the code range, the least of code 0 and both full scales
let pm_deg = $pm_code0_deg
if $pm_plus31_deg < pm_deg
  let pm_deg = $pm_plus31_deg
end
if $pm_minus31_deg < pm_deg
  let pm_deg = $pm_minus31_deg
end
print pm_deg
echo "pm_code0_deg = $pm_code0_deg"
echo "pm_plus31_deg = $pm_plus31_deg"
echo "pm_minus31_deg = $pm_minus31_deg"
echo "crossover_mhz = $crossover_mhz"
echo "crossover_plus31_mhz = $crossover_plus31_mhz"
echo "crossover_minus31_mhz = $crossover_minus31_mhz"
.endc
.end
