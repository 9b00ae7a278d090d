* StrongARM comparator block testbench
.include ../../spice/strongarm.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vrise_supply vdd_rise 0 {vdd}
Vfall_supply vdd_fall 0 {vdd}

* AGND behind 1 kohm
Vagnd agnd_src 0 {vdd/2}
Ragnd agnd_src agnd 1k

* OTA output stand-ins
* Each is a source at AGND plus the test step behind 1 Mohm, about the output resistance of the
* OTA, with a 2 pF MIM capacitor for the ADC. The first comparator starts low and sees +step,
* the second starts high and sees -step.
Vstep step 0 dc 1m
Erise rise_src agnd step 0 1
Rrise rise_src out_rise 1meg
XCrise out_rise 0 cap_cmim w=36.46u l=36.46u
Vkick out_rise inp_rise 0
Efall fall_src agnd step 0 -1
Rfall fall_src out_fall 1meg
XCfall out_fall 0 cap_cmim w=36.46u l=36.46u

* One strobe through a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 1u 10u)
Rclk clk_src clk_in 1k
Xclkbuf clk clk_in vdd 0 sg13g2_buf_1

Xrise inp_rise agnd clk decision_rise vdd_rise 0 strongarm
Xfall out_fall agnd clk decision_fall vdd_fall 0 strongarm
.ic v(xrise.set_q)=0 v(xrise.held_b)={vdd} v(xfall.set_q)={vdd} v(xfall.held_b)=0

* Decisions into the logic bridges
Xbridge_rise bridge_rise decision_rise vdd 0 sg13g2_buf_1
Xbridge_fall bridge_fall decision_fall vdd 0 sg13g2_buf_1

.control
* Run 1 mV, then 0.5 mV
alter vstep dc = 1m
tran 0.5n 3u
let half = v(vdd)[0] / 2
meas tran delay_rise_a trig v(clk) val=$&half rise=1 targ v(decision_rise) val=$&half rise=1
meas tran delay_fall_a trig v(clk) val=$&half rise=1 targ v(decision_fall) val=$&half fall=1
meas tran kick_strobe integ i(vkick) from=0.9u to=1.9u
meas tran kick_reset integ i(vkick) from=1.9u to=3u
meas tran charge_total integ i(vrise_supply) from=0.5u to=3u
meas tran current_idle avg i(vrise_supply) from=0.2u to=0.9u
let delay_rise_1mv_ns = delay_rise_a * 1e9
let delay_fall_1mv_ns = delay_fall_a * 1e9
let kickback_strobe_fc = -kick_strobe * 1e15
let kickback_reset_fc = -kick_reset * 1e15
let kickback_mv = kickback_strobe_fc / 2
let split = v(inp_rise) - v(xrise.inm_gate)
meas tran split_before find split at=0.95u
meas tran split_high max split from=1u to=1.2u
meas tran split_low min split from=1u to=1.2u
let kick_split_mv = 1000*abs(split_high - split_before)
if 1000*abs(split_low - split_before) > kick_split_mv
  let kick_split_mv = 1000*abs(split_low - split_before)
end
let strobe_energy_fj = -(charge_total - current_idle * 2.5e-6) * 2 * half * 1e15
let idle_power_nw = -current_idle * 2 * half * 1e9
let power_100khz_nw = strobe_energy_fj * 1e-6 * 1e5 + idle_power_nw
print delay_rise_1mv_ns delay_fall_1mv_ns
print kickback_strobe_fc kickback_reset_fc kickback_mv kick_split_mv
print strobe_energy_fj idle_power_nw power_100khz_nw

alter vstep dc = 0.5m
tran 0.5n 3u
let half = v(vdd)[0] / 2
meas tran delay_rise_b trig v(clk) val=$&half rise=1 targ v(decision_rise) val=$&half rise=1
meas tran delay_fall_b trig v(clk) val=$&half rise=1 targ v(decision_fall) val=$&half fall=1
let delay_rise_0p5mv_ns = delay_rise_b * 1e9
let delay_fall_0p5mv_ns = delay_fall_b * 1e9
print delay_rise_0p5mv_ns delay_fall_0p5mv_ns
.endc

.end
