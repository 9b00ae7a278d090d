Kettle-Trim trim: OTA input offset at each trim bit, the half unit and full scale
.include $ROOT/spice/ota_core.spice

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ragnd mid agnd 1k
XCAGND agnd 0 cap_cmim w=115.3u l=115.3u $ 20 pF of on-chip AGND decoupling

* code from static sources, reset switches open
* Each magnitude bit and the half unit follow the ramp when their gain is 1, so a code is reached by a
* DC sweep of the ramp from code 0, each point starting from the last. A cold operating point at a
* full-scale code failed every stepping method on some draws at slow_cold, and ngspice's fallback
* transient then settled in a wrong state with the output near a rail.
vsign sign 0 0
vramp ramp 0 0
emag4 mag4 0 ramp 0 0
emag3 mag3 0 ramp 0 0
emag2 mag2 0 ramp 0 0
emag1 mag1 0 ramp 0 0
emag0 mag0 0 ramp 0 0
eround round 0 ramp 0 0
vtrim vdd vddt 0 $ the trim DAC supply, apart so that its current can be read
xdut inm agnd agnd out b b vdd 0 vdd sign mag4 mag3 mag2 mag1 mag0 round vdd vddt 0 ota_core
Xcload out 0 cap_cmim w=36.46u l=36.46u

* servo holds out at AGND through inm
* The input that it needs is the OTA's offset at X for the code applied.
eservo servo 0 out agnd 1
eshift shifted agnd servo 0 1
lservo shifted inm 1e9

* start each cold operating point at code 0, the first point of every sweep, from the balanced state
* Without it, a cold operating point at code 15 on the set side at slow_cold failed every stepping
* method and ngspice's fallback transient left the output at a rail.
.nodeset v(out)={vdd/2} v(inm)={vdd/2} v(b)={vdd/2}

.control
op
let supply = v(vdd)
set high = $&supply
let ramp_step = supply/16
set ramp_step = $&ramp_step
let offset = v(inm) - v(agnd)
let offset_mv = 1000*offset
set offset_mv = $&offset_mv

* share of the core current that the trim DAC and its dummy bank take at code 0
let dac_share_pct = 100*i(vtrim)/(-i(vdd))
print dac_share_pct

* one magnitude bit at a time, sign set and clear
foreach sign 1 0
  let level = $sign*$high
  alter vsign dc = $&level
  set side = clear
  if $sign = 1
    set side = set
  end
  foreach bit 0 1 2 3 4
    alter emag{$bit} gain = 1
    dc vramp 0 $high $ramp_step
    let last = length(v(inm)) - 1
    let shift_mv = 1000*(v(inm)[last] - v(agnd)[last]) - $offset_mv
    echo "bit{$bit}_{$side}_mv = $&shift_mv"
    set bit{$bit}_{$side} = $&shift_mv
    alter emag{$bit} gain = 0
  end

  * code 15, for the step into the MSB
  foreach bit 0 1 2 3
    alter emag{$bit} gain = 1
  end
  dc vramp 0 $high $ramp_step
  let last = length(v(inm)) - 1
  let shift_mv = 1000*(v(inm)[last] - v(agnd)[last]) - $offset_mv
  set below_msb_{$side}_mv = $&shift_mv
  foreach bit 0 1 2 3
    alter emag{$bit} gain = 0
  end
end

* half unit alone, sign set and clear
alter eround gain = 1
alter vsign dc = $high
dc vramp 0 $high $ramp_step
let last = length(v(inm)) - 1
let shift_mv = 1000*(v(inm)[last] - v(agnd)[last]) - $offset_mv
echo "half_set_mv = $&shift_mv"
alter vsign dc = 0
dc vramp 0 $high $ramp_step
let last = length(v(inm)) - 1
let shift_mv = 1000*(v(inm)[last] - v(agnd)[last]) - $offset_mv
echo "half_clear_mv = $&shift_mv"

* full scale with the half unit, sign clear then set, each swept from code 0
foreach bit 0 1 2 3 4
  alter emag{$bit} gain = 1
end
dc vramp 0 $high $ramp_step
let last = length(v(inm)) - 1
let full_clear_mv = 1000*(v(inm)[last] - v(agnd)[last]) - $offset_mv
set full_clear_mv = $&full_clear_mv
alter vsign dc = $high
dc vramp 0 $high $ramp_step
let last = length(v(inm)) - 1
let full_set_mv = 1000*(v(inm)[last] - v(agnd)[last]) - $offset_mv
set full_set_mv = $&full_set_mv

* range is the smaller reach from code 0, step its mean over 31.5 units
let trim_range_mv = abs($full_set_mv)
if abs($full_clear_mv) < trim_range_mv
  let trim_range_mv = abs($full_clear_mv)
end
let trim_step_mv = (abs($full_set_mv) + abs($full_clear_mv))/63

* margin of the reach toward the side that corrects the offset, less the offset
* The side is found from the shifts' signs, not assumed, so a DAC that steps the wrong way shows a
* negative margin.
let reach_up_mv = $full_clear_mv
let reach_down_mv = $full_set_mv
if $full_set_mv > $full_clear_mv
  let reach_up_mv = $full_set_mv
  let reach_down_mv = $full_clear_mv
end
if $offset_mv < 0
  let trim_margin_mv = reach_up_mv + $offset_mv
else
  let trim_margin_mv = -reach_down_mv - $offset_mv
end

* steps from code 15 to code 16 on each sign
let msb_step_clear_mv = abs($bit4_clear - $below_msb_clear_mv)
let msb_step_set_mv = abs($bit4_set - $below_msb_set_mv)

echo "trim_offset_mv = $offset_mv"
echo "full_set_mv = $full_set_mv"
echo "full_clear_mv = $full_clear_mv"
print trim_range_mv trim_step_mv trim_margin_mv msb_step_clear_mv msb_step_set_mv
.endc
.end
