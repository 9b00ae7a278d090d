Kettle-Trim trim: OTA input offset at each trim bit, the half unit and full scale
.include $ROOT/spice/ota_core.spice

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling

* codes along one DC sweep, reset switches open
* The sweep variable ramp steps through the states below, one volt a state, and each gate follows it
* linearly from one state to the next, so every code is reached from code 0 on its sign and each
* point starts from the one before. A cold operating point at each code failed every stepping method
* on one draw at slow_cold, and ngspice's fallback transient then settled with the output near a rail.
*   state  0 to 12: sign clear: code 0, then bits 0, 1, 2, 3 alone, code 15 and bit 4 alone, each
*                   followed by code 0
*   state 13 to 25: sign set: the same
*   state 26 to 29: half unit alone with the sign set, code 0, sign clear, half unit alone
*   state 30 to 33: full scale with the half unit, sign clear; code 0; sign set; full scale
vramp ramp 0 0
bsign sign 0 v = {vdd}*pwl(v(ramp), 0,0, 12,0, 13,1, 27,1, 28,0, 31,0, 32,1, 33,1)
bmag4 mag4 0 v = {vdd}*pwl(v(ramp), 0,0, 10,0, 11,1, 12,0, 23,0, 24,1, 25,0, 29,0, 30,1, 31,0, 32,0, 33,1)
bmag3 mag3 0 v = {vdd}*pwl(v(ramp), 0,0, 6,0, 7,1, 8,0, 9,1, 10,0, 19,0, 20,1, 21,0, 22,1, 23,0, 29,0, 30,1, 31,0, 32,0, 33,1)
bmag2 mag2 0 v = {vdd}*pwl(v(ramp), 0,0, 4,0, 5,1, 6,0, 8,0, 9,1, 10,0, 17,0, 18,1, 19,0, 21,0, 22,1, 23,0, 29,0, 30,1, 31,0, 32,0, 33,1)
bmag1 mag1 0 v = {vdd}*pwl(v(ramp), 0,0, 2,0, 3,1, 4,0, 8,0, 9,1, 10,0, 15,0, 16,1, 17,0, 21,0, 22,1, 23,0, 29,0, 30,1, 31,0, 32,0, 33,1)
bmag0 mag0 0 v = {vdd}*pwl(v(ramp), 0,0, 1,1, 2,0, 8,0, 9,1, 10,0, 13,0, 14,1, 15,0, 21,0, 22,1, 23,0, 29,0, 30,1, 31,0, 32,0, 33,1)
bround round 0 v = {vdd}*pwl(v(ramp), 0,0, 25,0, 26,1, 27,0, 28,0, 29,1, 30,1, 31,0, 32,0, 33,1)
vtrim vdd vddt 0 $ the trim DAC supply, apart so that its current can be read
xdut inm agnd agnd out b b vdd 0 vdd sign mag4 mag3 mag2 mag1 mag0 round vdd vddt 0 ota_core
Xcload out 0 cap_cmim w=36.46u l=36.46u

* servo holds out at AGND through inm
* The input that it needs is the OTA's offset at X for the code applied.
eservo servo 0 out agnd 1
eshift shifted agnd servo 0 1
lservo shifted inm 1e9

* start the sweep's first point, code 0, from the balanced state
* Without it, a cold operating point at code 15 on the set side at slow_cold failed every stepping
* method and ngspice's fallback transient left the output at a rail.
.nodeset v(out)={vdd/2} v(inm)={vdd/2} v(b)={vdd/2}

.control
* eight points from each state to the next, so state n is point 8 n
dc vramp 0 33 0.125
let points = 8
let offset_v = v(inm) - v(agnd)
let shift_mv = 1000*(offset_v - offset_v[0])
let offset_mv = 1000*offset_v[0]
set offset_mv = $&offset_mv

* share of the core current that the trim DAC and its dummy bank take at code 0
let dac_share_pct = 100*i(vtrim)[0]/(-i(vdd)[0])
print dac_share_pct

* shifts from code 0, each read at its state
let bit0_clear_mv = shift_mv[1*points]
let bit1_clear_mv = shift_mv[3*points]
let bit2_clear_mv = shift_mv[5*points]
let bit3_clear_mv = shift_mv[7*points]
let below_msb_clear_mv = shift_mv[9*points]
let bit4_clear_mv = shift_mv[11*points]
let bit0_set_mv = shift_mv[14*points]
let bit1_set_mv = shift_mv[16*points]
let bit2_set_mv = shift_mv[18*points]
let bit3_set_mv = shift_mv[20*points]
let below_msb_set_mv = shift_mv[22*points]
let bit4_set_mv = shift_mv[24*points]
let half_set_mv = shift_mv[26*points]
let half_clear_mv = shift_mv[29*points]
let full_clear_mv = shift_mv[30*points]
let full_set_mv = shift_mv[33*points]
foreach side set clear
  foreach bit 0 1 2 3 4
    let value = bit{$bit}_{$side}_mv
    echo "bit{$bit}_{$side}_mv = $&value"
  end
end
echo "half_set_mv = $&half_set_mv"
echo "half_clear_mv = $&half_clear_mv"

* range is the smaller reach from code 0, step its mean over 31.5 units
let trim_range_mv = abs(full_set_mv)
if abs(full_clear_mv) < trim_range_mv
  let trim_range_mv = abs(full_clear_mv)
end
let trim_step_mv = (abs(full_set_mv) + abs(full_clear_mv))/63

* margin of the reach toward the side that corrects the offset, less the offset
* The side is found from the shifts' signs, not assumed, so a DAC that steps the wrong way shows a
* negative margin.
let reach_up_mv = full_clear_mv
let reach_down_mv = full_set_mv
if full_set_mv > full_clear_mv
  let reach_up_mv = full_set_mv
  let reach_down_mv = full_clear_mv
end
if $offset_mv < 0
  let trim_margin_mv = reach_up_mv + $offset_mv
else
  let trim_margin_mv = -reach_down_mv - $offset_mv
end

* steps from code 15 to code 16 on each sign
let msb_step_clear_mv = abs(bit4_clear_mv - below_msb_clear_mv)
let msb_step_set_mv = abs(bit4_set_mv - below_msb_set_mv)

echo "trim_offset_mv = $offset_mv"
echo "full_set_mv = $&full_set_mv"
echo "full_clear_mv = $&full_clear_mv"
print trim_range_mv trim_step_mv trim_margin_mv msb_step_clear_mv msb_step_set_mv
.endc
.end
