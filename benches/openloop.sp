Kettle-Trim openloop: OTA gain and unity-gain frequency into 2 pF
.include $ROOT/spice/ota_core.spice

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling

* trim off, reset switches open
xdut inm agnd agnd out b b vdd 0 vdd 0 0 0 0 0 0 0 vdd vdd 0 ota_core
Xcload out 0 cap_cmim w=36.46u l=36.46u

* servo holds out at the target level through inm at DC, and opens above 1 mHz
* Both inputs stay at AGND, as in the stage, while the output is moved across its range.
vtarget target 0 {vdd/2}
eservo servo 0 out target 1
eshift shifted agnd servo 0 1
lservo shifted inm 1e9
cin inm stim 1
vstim stim 0 dc 0 ac 1

* KLU, which halves the time of the operating points and AC sweeps here
.options klu
.control

* mid-supply output
op
let supply = v(vdd)
set supply = $&supply
ac dec 20 1 1e9
let gain = v(out)/v(inm)
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=10
meas ac ugf when gain_mag=0
let gbw_mhz = ugf/1e6
print gain_db gbw_mhz

* 15%, 25%, 75% and 85% output
let level = 0.15*$supply
alter vtarget dc = $&level
op
ac dec 20 1 100
let gain = v(out)/v(inm)
let gain_mag = db(gain)
meas ac gain_low_db find gain_mag at=10
print gain_low_db
let level = 0.25*$supply
alter vtarget dc = $&level
op
ac dec 20 1 100
let gain = v(out)/v(inm)
let gain_mag = db(gain)
meas ac gain_25_db find gain_mag at=10
print gain_25_db
let level = 0.75*$supply
alter vtarget dc = $&level
op
ac dec 20 1 100
let gain = v(out)/v(inm)
let gain_mag = db(gain)
meas ac gain_75_db find gain_mag at=10
print gain_75_db
let level = 0.85*$supply
alter vtarget dc = $&level
op
ac dec 20 1 100
let gain = v(out)/v(inm)
let gain_mag = db(gain)
meas ac gain_high_db find gain_mag at=10
print gain_high_db
.endc
.end
