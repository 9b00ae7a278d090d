Kettle-Trim noise: output noise of the stage in hold, an estimate from .noise
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/phase_driver.spice
.include $ROOT/spice/strongarm.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so these
* figures are an estimate: the stage is frozen in hold and analysed with .noise. The model adds
* the sampled kT/C of Cs, measured by the hold_cap bench.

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
Xota x agnd agnd vout b b vdd s5 s5b sign mag mag mag mag mag 0 vdd vdd 0 ota_core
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

.control
op
let vout_error_mv = 1000*(v(vout) - v(agnd))
set vout_error_mv = $&vout_error_mv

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
set ota_noise_uv_rms = $&ota_noise_uv_rms

echo "vout_error_mv = $vout_error_mv"
echo "noise_density_nv_10k = $noise_density_10k_nv"
echo "noise_density_nv_1m = $noise_density_1m_nv"
echo "ota_noise_uv_rms = $ota_noise_uv_rms"
echo "ota_noise_above_10k_uv_rms = $ota_noise_above_10k_uv_rms"
.endc
.end
