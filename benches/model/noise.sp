Kettle-Trim noise: output noise of the stage in hold, an estimate from .noise
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/phase_driver.spice
.include $ROOT/spice/strongarm.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so these
* figures are an estimate: the stage is frozen in hold and analysed with .noise, and the
* sampled kT/C of Cs is added to it.

* supplies and references
* Every bench resistor is noiseless, so the figures hold the stage's own devices alone.
vdd vdd 0 {vdd}
vmid mid 0 dc {vdd/2} ac 1
ragnd mid agnd 1k noisy=0
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling
rvin mid vin 1k noisy=0

* hold phase, normal mode, held by the phase driver
vphi1 phi1_src 0 0
rphi1 phi1_src phi1 1k noisy=0
vphi2 phi2_src 0 {vdd}
rphi2 phi2_src phi2 1k noisy=0
rcal 0 cal 1k noisy=0
rcalint 0 cal_int 1k noisy=0

* trim code 0
vsign sign 0 0
vmag mag 0 0

* the stage into the ADC's 2 pF
Xclock phi1 phi2 cal cal_int s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b cmp_clk vdd 0 phase_driver
Xsample vin agnd p x vout s1 s1b s2 s2b s3 s3b s4 s4b vdd 0 sampler
Xota x agnd agnd vout b b s5 s5b sign mag mag mag mag mag 0 vdd 0 ota_core
Xcmp vout agnd cmp_clk decision vdd 0 strongarm
Xcload vout 0 cap_cmim w=36.46u l=36.46u

* DC point of x from the servo of the hold_loop bench, made slower
* Its pole moves from 0.16 Hz to 0.16 uHz. With the hold_loop value the servo loop through
* 10 Gohm and Cs crosses near 50 Hz with almost no margin and peaks the output noise there.
* The 10 Gohm alone would put 1.3 fA/sqrt(Hz) into x, which Cs integrates into tens of uV.
eservo servo_raw 0 vout agnd 1000
rservo servo_raw servo 1meg noisy=0
cservo servo 0 1
rdc servo x 10g noisy=0

* copy of the sampler's Cs, to measure its value at this corner
* The model bench sets cs_w and cs_l from XCS in the signed-off netlist. Its AC source holds it
* apart from the stage.
.param cs_w=25.77u cs_l=25.77u
vcs cs_probe 0 dc 0 ac 1
XCSCOPY cs_probe 0 cap_cmim w={cs_w} l={cs_l}

* simulator temperature
btemp temperature 0 v=temper

.control
op
let kelvin = v(temperature) + 273.15
let vout_error_mv = 1000*(v(vout) - v(agnd))
set vout_error_mv = $&vout_error_mv

* measure Cs and its kT/C
ac lin 1 1meg 1meg
let cs_pf = 1e12*abs(i(vcs))/(2*pi*1e6)
let ktc_uv_rms = 1e6*sqrt(1.380649e-23*kelvin/(1e-12*cs_pf))
set cs_pf = $&cs_pf
set ktc_uv_rms = $&ktc_uv_rms

* spot densities at vout
noise v(vout) vmid lin 1 10k 10k
let noise_density_10k_nv = 1e9*onoise_spectrum
set noise_density_10k_nv = $&noise_density_10k_nv
noise v(vout) vmid lin 1 1meg 1meg
let noise_density_1m_nv = 1e9*onoise_spectrum
set noise_density_1m_nv = $&noise_density_1m_nv

* integrate from 10 kHz, then from 10 Hz
* Below the clock rate the gate current of the input pair, integrated on Cs as if x were
* never reset, takes over, so the figure from 10 Hz overstates a stage that resets x every cycle.
noise v(vout) vmid dec 20 10k 100meg
let above_10k = 1e6*onoise_total
set ota_noise_above_10k_uv_rms = $&above_10k
noise v(vout) vmid dec 20 10 100meg
let ota_noise_uv_rms = 1e6*onoise_total
let total_noise_uv_rms = sqrt(ota_noise_uv_rms^2 + $ktc_uv_rms^2)
set ota_noise_uv_rms = $&ota_noise_uv_rms
set total_noise_uv_rms = $&total_noise_uv_rms
let kelvin = const.kelvin
set kelvin = $&kelvin

echo "vout_error_mv = $vout_error_mv"
echo "temperature_k = $kelvin"
echo "cs_pf = $cs_pf"
echo "noise_density_nv_10k = $noise_density_10k_nv"
echo "noise_density_nv_1m = $noise_density_1m_nv"
echo "ota_noise_uv_rms = $ota_noise_uv_rms"
echo "ota_noise_above_10k_uv_rms = $ota_noise_above_10k_uv_rms"
echo "ktc_uv_rms = $ktc_uv_rms"
echo "total_noise_uv_rms = $total_noise_uv_rms"
.endc
.end
