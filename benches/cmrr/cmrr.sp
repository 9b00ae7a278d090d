Kettle-Trim cmrr: converter rejection against the input common mode
.include $ROOT/spice/ota_core.spice
.include $ROOT/benches/cmrr/ota_conventional.spice

* converter: 1 for the super diode, 0 for the conventional inverter converter
.param converter=1
* Bring the choice out as a level, so the log records which converter ran.
vconverter converter_flag 0 {converter}

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling

* input common mode, with AGND held at mid-supply
vcm cm 0 {vdd/2}
vinp inp cm dc 0 ac 0

* servo holds out at mid-supply through inm at DC, and opens above 1 mHz
* With the servo's gain of 1, out sits off mid-supply by the input offset, which reaches
* tens of mV for the conventional converter. A gain of 1000 made the operating point settle on a
* false solution, with the common-mode gain above the differential one.
vtarget target 0 {vdd/2}
eservo servo 0 out target 1
eshift shifted cm servo 0 1
lservo shifted inm 1e9
cin inm stim 1
vstim stim cm dc 0 ac 0

* trim off, reset switches open
.if (converter == 1)
xdut inm inp agnd out b b vdd 0 vdd 0 0 0 0 0 0 0 vdd vdd 0 ota_core
.else
xdut inm inp agnd out b b vdd 0 vdd 0 0 0 0 0 0 0 vdd vdd 0 ota_conventional
.endif
Xcload out 0 cap_cmim w=36.46u l=36.46u

.control
op
let supply = v(vdd)
let converter_run = v(converter_flag)
echo "converter = $&converter_run"
set supply = $&supply

* Keep the loop's vectors in the const plot, because each analysis opens a plot of its own.
setplot const
let levels = 9
let mid_index = 4
let worst_cmrr = 1e9
let cmrr_mid_db = 0

* step the common mode from vdd/2 - 100 mV to vdd/2 + 100 mV
let index = 0
while index < levels
  let level = $supply/2 - 0.1 + 0.025*index
  alter vcm dc = level
  op
  let out_error_mv = 1000*(v(out) - v(target))
  set out_error = $&out_error_mv

  * differential, inm minus inp
  alter vstim acmag = 0.5
  alter vinp acmag = 0.5
  alter vinp acphase = 180
  ac lin 1 10 10
  let gain_db = db(v(out))
  set diff_gain = $&gain_db

  * common mode, both inputs together
  alter vstim acmag = 1
  alter vinp acmag = 1
  alter vinp acphase = 0
  ac lin 1 10 10
  let gain_db = db(v(out))
  set cm_gain = $&gain_db

  setplot const
  let cmrr_db = $diff_gain - $cm_gain
  echo "level_v_$&index = $&level"
  echo "out_error_mv_$&index = $out_error"
  echo "diff_gain_db_$&index = $diff_gain"
  echo "cm_gain_db_$&index = $cm_gain"
  echo "cmrr_db_$&index = $&cmrr_db"
  if index = mid_index
    let cmrr_mid_db = cmrr_db
  end
  if cmrr_db < worst_cmrr
    let worst_cmrr = cmrr_db
  end
  alter vstim acmag = 0
  alter vinp acmag = 0
  let index = index + 1
end

echo "cmrr_mid_db = $&cmrr_mid_db"
echo "cmrr_worst_db = $&worst_cmrr"
.endc
.end
