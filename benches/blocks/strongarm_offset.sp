* StrongARM comparator offset by bisection
.include ../../spice/strongarm.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* AGND behind 1 kohm
Vagnd agnd_src 0 {vdd/2}
Ragnd agnd_src agnd 1k

* OTA output stand-in, AGND plus the trial level behind 1 Mohm, with a 2 pF MIM capacitor
* for the ADC
Vlevel level 0 dc 0
Eout out_src agnd level 0 1
Rout out_src out 1meg
XCout out 0 cap_cmim w=36.46u l=36.46u

* One strobe through a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 1u 10u)
Rclk clk_src clk_in 1k
Xclkbuf clk clk_in vdd 0 sg13g2_buf_1

Xcmp out agnd clk decision vdd 0 strongarm
* Start the output latch low, not at its balance point, which can stall the first time steps
.ic v(xcmp.set_q)=0 v(xcmp.held_b)={vdd}
Xbridge bridge decision vdd 0 sg13g2_buf_1

.control
* Bisect the input offset over +-10 mV, one fresh strobe a trial
set low = -0.01
set high = 0.01
repeat 11
  let guess = ($low + $high) / 2
  alter vlevel dc = $&guess
  tran 1n 1.6u
  let decided = v(decision)[length(v(decision)) - 1] / v(vdd)[0]
  if decided > 0.5
    set high = "$&guess"
  else
    set low = "$&guess"
  end
  destroy all
end
let offset_mv = ($low + $high) / 2 * 1e3
let resolution_uv = ($high - $low) * 1e6
print offset_mv resolution_uv
.endc

.end
