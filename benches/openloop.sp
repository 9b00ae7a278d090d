Kettle-Trim openloop: OTA gain and unity-gain frequency into 2 pF
.include $ROOT/spice/ota_core.spice

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k

* trim off, reset switch open
xdut inm agnd agnd out 0 vdd 0 0 0 0 0 0 0 vdd 0 ota_core
cload out 0 2p

* servo ties out to inm at DC, so out rests at mid-supply plus the offset; it opens above 1 mHz
lservo out inm 1e9
cin inm stim 1
vstim stim 0 dc 0 ac 1

.control
op
ac dec 20 1 1e9
let gain = v(out)/v(inm)
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=10
meas ac ugf when gain_mag=0
let gbw_mhz = ugf/1e6
print gain_db gbw_mhz
.endc
.end
