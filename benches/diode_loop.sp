Kettle-Trim diode_loop: super-diode loop gain broken at node b
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/phase_driver.spice
.include $ROOT/spice/strongarm.spice
.param zload_on=1

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling
rvin mid vin 1k

* hold phase, normal mode
vphi1 phi1_src 0 0
rphi1 phi1_src phi1 1k
vphi2 phi2_src 0 {vdd}
rphi2 phi2_src phi2 1k
rcal 0 cal 1k
rcalint 0 cal_int 1k

* I6' load switch, in while zload_on is 1
vzload zload_src 0 {zload_on*vdd}
rzload zload_src zload 1k

* the stage in hold at the least load, with the super-diode loop opened between bo and b
Xclock phi1 phi2 cal cal_int s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b cmp_clk vdd 0 phase_driver
Xsample vin agnd p x vout s1 s1b s2 s2b s3 s3b s4 s4b vdd 0 sampler
* trim code from static sources
vsign sign 0 0
vmag mag 0 0
Xota x agnd agnd ota b bo zload s5 s5b sign mag mag mag mag mag 0 vdd vdd 0 ota_core
Xcmp vout agnd cmp_clk decision vdd 0 strongarm
Xcload vout 0 cap_cmim w=25.77u l=25.77u

* X takes its DC point through 10 Gohm from a slow bench servo that holds vout at AGND
eservo servo_raw 0 vout agnd 1000
rservo servo_raw servo 1
cservo servo 0 1
rdc servo x 10g

* AC ground on x for the super-diode loop alone
* Node b also lies in the hold loop, so with x free the probe at b sees both loops.
* The capacitor is set to 1 F for the loop alone and to 1 aF for the combined figure.
cxac x xac 1
vxac xac agnd dc 0

* Middlebrook probes at b and at vout
vdiode bo b dc 0 ac 0
idiode 0 b dc 0 ac 0
vhold ota vout dc 0 ac 0
ihold 0 vout dc 0 ac 0

* KLU, which halves the time of the operating points and AC sweeps here
.options klu
.control
op
let supply = v(vdd)
set vhigh = $&supply

* code 0, then +31 (sign set) and -31, as cases 0, 1 and 2
foreach code 0 1 2
  if $code = 1
    alter vsign dc = $vhigh
    alter vmag dc = $vhigh
  end
  if $code = 2
    alter vsign dc = 0
  end
  alter cxac = 1

  * super-diode loop alone, x at AC ground
  alter vdiode acmag = 1
  ac dec 20 10k 1g
  let tv = -v(bo)/v(b)
  set tvplot = $curplot
  alter vdiode acmag = 0
  alter idiode acmag = 1
  ac dec 20 10k 1g
  let ti = -i(vdiode)/(i(vdiode) + 1)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*unwrap(cphase(t))
  let tph = tph - 360*floor((tph[0] + 180)/360)
  meas ac diode_fc when tdb=0
  meas ac diode_phase find tph at=diode_fc
  let diode_pm = 180 + diode_phase
  set diode_pm_{$code} = $&diode_pm
  set diode_fc_{$code} = $&diode_fc
  alter idiode acmag = 0
  alter cxac = 1e-18

  * both loops, x free, at code 0 alone
  if $code = 0
    alter vdiode acmag = 1
    ac dec 20 10k 1g
    let tv = -v(bo)/v(b)
    set tvplot = $curplot
    alter vdiode acmag = 0
    alter idiode acmag = 1
    ac dec 20 10k 1g
    let ti = -i(vdiode)/(i(vdiode) + 1)
    let tvv = {$tvplot}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*unwrap(cphase(t))
    let tph = tph - 360*floor((tph[0] + 180)/360)
    meas ac combined_fc when tdb=0
    meas ac combined_phase find tph at=combined_fc
    let combined_pm = 180 + combined_phase
    set combined_pm_{$code} = $&combined_pm
    set combined_fc_{$code} = $&combined_fc
    alter idiode acmag = 0
  end

  * hold loop at 1 pF
  alter vhold acmag = 1
  ac dec 20 10k 1g
  let tv = -v(ota)/v(vout)
  set tvplot = $curplot
  alter vhold acmag = 0
  alter ihold acmag = 1
  ac dec 20 10k 1g
  let ti = -i(vhold)/(i(vhold) + 1)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  meas ac hold_fc when tdb=0
  set hold_fc_{$code} = $&hold_fc
  alter ihold acmag = 0
end

* the rows' figures at code 0, the crossover ratios at every code
echo "pm_deg = $diode_pm_0"
echo "pm_combined_deg = $combined_pm_0"
echo "pm_plus31_deg = $diode_pm_1"
echo "pm_minus31_deg = $diode_pm_2"
let diode_fc_mhz = $diode_fc_0/1e6
let combined_fc_mhz = $combined_fc_0/1e6
let hold_fc_mhz = $hold_fc_0/1e6
let fc_ratio = $diode_fc_0/$hold_fc_0
let combined_fc_ratio = $combined_fc_0/$hold_fc_0
let fc_ratio_plus31 = $diode_fc_1/$hold_fc_1
let fc_ratio_minus31 = $diode_fc_2/$hold_fc_2
print diode_fc_mhz combined_fc_mhz hold_fc_mhz fc_ratio combined_fc_ratio
print fc_ratio_plus31 fc_ratio_minus31
.endc
.end
