input latch: d to q while open, hold while closed
vdd vdd 0 {vdd}
vd dsrc 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
ven ensrc 0 pulse({vdd} 0 5.5n 100p 100p 4n 20n)
xbd dsrc 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbe ensrc 0 0 vdd vdd len sky130_fd_sc_hd__buf_2
xbeb ensrc 0 0 vdd vdd lenb sky130_fd_sc_hd__inv_2
xdut d len lenb q vdd 0 in_latch
xload q 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
cw q 0 5f
.tran 20p 12n
.meas tran tdq trig v(d) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran tdq_ps param='tdq*1e12'
.meas tran qhold min v(q) from=8n to=12n
.end
