delay line: step delay and the fastest and slowest codes
* two lines from one driver: code 0 and code 15; OUT and OUTB loaded as in the core (the sense-enable
* nand and the wordline-enable nand, each about a kit nand2_2)
vdd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 1n 100p 100p 4n 8n)
xdrv src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
xlo in 0 0 0 0 tap0 tapb0 vdd 0 delay_line
xhi in vdd vdd vdd vdd tap15 tapb15 vdd 0 delay_line
xl0 tap0 in 0 0 vdd vdd n0 sky130_fd_sc_hd__nand2_2
xl1 tap15 in 0 0 vdd vdd n1 sky130_fd_sc_hd__nand2_2
xlb0 tapb0 in 0 0 vdd vdd nb0 sky130_fd_sc_hd__nand2_2
xlb1 tapb15 in 0 0 vdd vdd nb1 sky130_fd_sc_hd__nand2_2
* step timing is a few percent of a 50 ps step: tight tolerance
.option reltol=1e-4
.tran 50p 10n
.meas tran t_code0 trig v(in) val={vdd/2} rise=1 targ v(tap0) val={vdd/2} rise=1
.meas tran t_code15 trig v(in) val={vdd/2} rise=1 targ v(tap15) val={vdd/2} rise=1
.meas tran t_code15_fall trig v(in) val={vdd/2} fall=1 targ v(tap15) val={vdd/2} fall=1
.meas tran t_steps trig v(xlo.t0) val={vdd/2} rise=1 targ v(xlo.t15) val={vdd/2} rise=1
.meas tran t_code0_ps param='t_code0*1e12'
.meas tran t_code15_ps param='t_code15*1e12'
.meas tran t_code15_fall_ps param='t_code15_fall*1e12'
.meas tran tap_step_ps param='t_steps/15*1e12'
.end
