wrdata reader case, a 3-bit count through adc and dac bridges
* bit k toggles every 100 ps * 2^k, so the bus counts 0 to 7 in 100 ps slots
Vb0 s0 0 pulse(0 0.7 100p 5p 5p 95p 200p)
Vb1 s1 0 pulse(0 0.7 200p 5p 5p 195p 400p)
Vb2 s2 0 pulse(0 0.7 400p 5p 5p 395p 800p)
Aadc [s0 s1 s2] [d0 d1 d2] bus_adc
Adac [d0 d1 d2] [q0 q1 q2] bus_dac
.model bus_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model bus_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.control
set wr_singlescale
set wr_vecnames
tran 1p 800p 0 2p
wrdata wrdata_bus.txt v(q0) v(q1) v(q2) v(s0)
.endc
.end
