Kettle-Trim model static: OTA input against output level, gain and unity-gain frequency into 2 pF
.include $ROOT/spice/ota_core.spice

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling

* trim code 0, reset switches open
xdut inm agnd agnd out b b vdd 0 vdd 0 0 0 0 0 0 0 vdd vdd 0 ota_core
Xcload out 0 cap_cmim w=36.46u l=36.46u

* servo holds out at the target level through inm at DC, and opens above 1 mHz
vtarget target 0 {vdd/2}
eservo servo 0 out target 1
eshift shifted agnd servo 0 1
lservo shifted inm 1e9
cin inm stim 1
vstim stim 0 dc 0 ac 1

.control
op
let supply = v(vdd)
set supply = $&supply

* gain and unity-gain frequency at mid-supply
ac dec 20 1 1e9
let gain = v(out)/v(inm)
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=10
meas ac ugf when gain_mag=0
let gbw_mhz = ugf/1e6
print gain_db gbw_mhz

* static transfer from 6% to 94% of the supply
foreach fraction 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94
  let level = $fraction*$supply
  alter vtarget dc = $&level
  op
  let out_now = v(out)
  let input_now = v(inm) - v(agnd)
  echo "static $&out_now $&input_now"
end
.endc
.end
