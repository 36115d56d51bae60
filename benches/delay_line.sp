delay line: step delay, the delay at every code and the charge a read at codes 0, 7 and 15
* one line a code, each from its own driver; OUT and OUTB loaded as in the core (the sense-enable
* nand and the wordline-enable nand, each about a kit nand2_2); codes 0, 7 and 15 on supplies of their own
vdd vdd 0 {vdd}
vq0 vdd0 0 {vdd}
vq7 vdd7 0 {vdd}
vq15 vdd15 0 {vdd}
vin src 0 pulse(0 {vdd} 1n 100p 100p 4n 8n)

* lines
xdrv0 src 0 0 vdd vdd in0 sky130_fd_sc_hd__buf_2
xl0 in0 0 0 0 0 tap0 tapb0 vdd0 0 delay_line
xs0 tap0 in0 0 0 vdd vdd n0 sky130_fd_sc_hd__nand2_2
xw0 tapb0 in0 0 0 vdd vdd nb0 sky130_fd_sc_hd__nand2_2
xdrv1 src 0 0 vdd vdd in1 sky130_fd_sc_hd__buf_2
xl1 in1 vdd 0 0 0 tap1 tapb1 vdd 0 delay_line
xs1 tap1 in1 0 0 vdd vdd n1 sky130_fd_sc_hd__nand2_2
xw1 tapb1 in1 0 0 vdd vdd nb1 sky130_fd_sc_hd__nand2_2
xdrv2 src 0 0 vdd vdd in2 sky130_fd_sc_hd__buf_2
xl2 in2 0 vdd 0 0 tap2 tapb2 vdd 0 delay_line
xs2 tap2 in2 0 0 vdd vdd n2 sky130_fd_sc_hd__nand2_2
xw2 tapb2 in2 0 0 vdd vdd nb2 sky130_fd_sc_hd__nand2_2
xdrv3 src 0 0 vdd vdd in3 sky130_fd_sc_hd__buf_2
xl3 in3 vdd vdd 0 0 tap3 tapb3 vdd 0 delay_line
xs3 tap3 in3 0 0 vdd vdd n3 sky130_fd_sc_hd__nand2_2
xw3 tapb3 in3 0 0 vdd vdd nb3 sky130_fd_sc_hd__nand2_2
xdrv4 src 0 0 vdd vdd in4 sky130_fd_sc_hd__buf_2
xl4 in4 0 0 vdd 0 tap4 tapb4 vdd 0 delay_line
xs4 tap4 in4 0 0 vdd vdd n4 sky130_fd_sc_hd__nand2_2
xw4 tapb4 in4 0 0 vdd vdd nb4 sky130_fd_sc_hd__nand2_2
xdrv5 src 0 0 vdd vdd in5 sky130_fd_sc_hd__buf_2
xl5 in5 vdd 0 vdd 0 tap5 tapb5 vdd 0 delay_line
xs5 tap5 in5 0 0 vdd vdd n5 sky130_fd_sc_hd__nand2_2
xw5 tapb5 in5 0 0 vdd vdd nb5 sky130_fd_sc_hd__nand2_2
xdrv6 src 0 0 vdd vdd in6 sky130_fd_sc_hd__buf_2
xl6 in6 0 vdd vdd 0 tap6 tapb6 vdd 0 delay_line
xs6 tap6 in6 0 0 vdd vdd n6 sky130_fd_sc_hd__nand2_2
xw6 tapb6 in6 0 0 vdd vdd nb6 sky130_fd_sc_hd__nand2_2
xdrv7 src 0 0 vdd vdd in7 sky130_fd_sc_hd__buf_2
xl7 in7 vdd vdd vdd 0 tap7 tapb7 vdd7 0 delay_line
xs7 tap7 in7 0 0 vdd vdd n7 sky130_fd_sc_hd__nand2_2
xw7 tapb7 in7 0 0 vdd vdd nb7 sky130_fd_sc_hd__nand2_2
xdrv8 src 0 0 vdd vdd in8 sky130_fd_sc_hd__buf_2
xl8 in8 0 0 0 vdd tap8 tapb8 vdd 0 delay_line
xs8 tap8 in8 0 0 vdd vdd n8 sky130_fd_sc_hd__nand2_2
xw8 tapb8 in8 0 0 vdd vdd nb8 sky130_fd_sc_hd__nand2_2
xdrv9 src 0 0 vdd vdd in9 sky130_fd_sc_hd__buf_2
xl9 in9 vdd 0 0 vdd tap9 tapb9 vdd 0 delay_line
xs9 tap9 in9 0 0 vdd vdd n9 sky130_fd_sc_hd__nand2_2
xw9 tapb9 in9 0 0 vdd vdd nb9 sky130_fd_sc_hd__nand2_2
xdrv10 src 0 0 vdd vdd in10 sky130_fd_sc_hd__buf_2
xl10 in10 0 vdd 0 vdd tap10 tapb10 vdd 0 delay_line
xs10 tap10 in10 0 0 vdd vdd n10 sky130_fd_sc_hd__nand2_2
xw10 tapb10 in10 0 0 vdd vdd nb10 sky130_fd_sc_hd__nand2_2
xdrv11 src 0 0 vdd vdd in11 sky130_fd_sc_hd__buf_2
xl11 in11 vdd vdd 0 vdd tap11 tapb11 vdd 0 delay_line
xs11 tap11 in11 0 0 vdd vdd n11 sky130_fd_sc_hd__nand2_2
xw11 tapb11 in11 0 0 vdd vdd nb11 sky130_fd_sc_hd__nand2_2
xdrv12 src 0 0 vdd vdd in12 sky130_fd_sc_hd__buf_2
xl12 in12 0 0 vdd vdd tap12 tapb12 vdd 0 delay_line
xs12 tap12 in12 0 0 vdd vdd n12 sky130_fd_sc_hd__nand2_2
xw12 tapb12 in12 0 0 vdd vdd nb12 sky130_fd_sc_hd__nand2_2
xdrv13 src 0 0 vdd vdd in13 sky130_fd_sc_hd__buf_2
xl13 in13 vdd 0 vdd vdd tap13 tapb13 vdd 0 delay_line
xs13 tap13 in13 0 0 vdd vdd n13 sky130_fd_sc_hd__nand2_2
xw13 tapb13 in13 0 0 vdd vdd nb13 sky130_fd_sc_hd__nand2_2
xdrv14 src 0 0 vdd vdd in14 sky130_fd_sc_hd__buf_2
xl14 in14 0 vdd vdd vdd tap14 tapb14 vdd 0 delay_line
xs14 tap14 in14 0 0 vdd vdd n14 sky130_fd_sc_hd__nand2_2
xw14 tapb14 in14 0 0 vdd vdd nb14 sky130_fd_sc_hd__nand2_2
xdrv15 src 0 0 vdd vdd in15 sky130_fd_sc_hd__buf_2
xl15 in15 vdd vdd vdd vdd tap15 tapb15 vdd15 0 delay_line
xs15 tap15 in15 0 0 vdd vdd n15 sky130_fd_sc_hd__nand2_2
xw15 tapb15 in15 0 0 vdd vdd nb15 sky130_fd_sc_hd__nand2_2

* step timing is a few percent of a 50 ps step: tight tolerance
.option reltol=1e-4
.tran 50p 18n

* delay at each code
.meas tran t_code0 trig v(in0) val={vdd/2} rise=1 targ v(tap0) val={vdd/2} rise=1
.meas tran t_code1 trig v(in1) val={vdd/2} rise=1 targ v(tap1) val={vdd/2} rise=1
.meas tran t_code2 trig v(in2) val={vdd/2} rise=1 targ v(tap2) val={vdd/2} rise=1
.meas tran t_code3 trig v(in3) val={vdd/2} rise=1 targ v(tap3) val={vdd/2} rise=1
.meas tran t_code4 trig v(in4) val={vdd/2} rise=1 targ v(tap4) val={vdd/2} rise=1
.meas tran t_code5 trig v(in5) val={vdd/2} rise=1 targ v(tap5) val={vdd/2} rise=1
.meas tran t_code6 trig v(in6) val={vdd/2} rise=1 targ v(tap6) val={vdd/2} rise=1
.meas tran t_code7 trig v(in7) val={vdd/2} rise=1 targ v(tap7) val={vdd/2} rise=1
.meas tran t_code8 trig v(in8) val={vdd/2} rise=1 targ v(tap8) val={vdd/2} rise=1
.meas tran t_code9 trig v(in9) val={vdd/2} rise=1 targ v(tap9) val={vdd/2} rise=1
.meas tran t_code10 trig v(in10) val={vdd/2} rise=1 targ v(tap10) val={vdd/2} rise=1
.meas tran t_code11 trig v(in11) val={vdd/2} rise=1 targ v(tap11) val={vdd/2} rise=1
.meas tran t_code12 trig v(in12) val={vdd/2} rise=1 targ v(tap12) val={vdd/2} rise=1
.meas tran t_code13 trig v(in13) val={vdd/2} rise=1 targ v(tap13) val={vdd/2} rise=1
.meas tran t_code14 trig v(in14) val={vdd/2} rise=1 targ v(tap14) val={vdd/2} rise=1
.meas tran t_code15 trig v(in15) val={vdd/2} rise=1 targ v(tap15) val={vdd/2} rise=1
.meas tran t_code15_fall trig v(in15) val={vdd/2} fall=1 targ v(tap15) val={vdd/2} fall=1
.meas tran t_steps trig v(xl15.t0) val={vdd/2} rise=1 targ v(xl15.t15) val={vdd/2} rise=1
.meas tran t_code0_ps param='t_code0*1e12'
.meas tran t_code1_ps param='t_code1*1e12'
.meas tran t_code2_ps param='t_code2*1e12'
.meas tran t_code3_ps param='t_code3*1e12'
.meas tran t_code4_ps param='t_code4*1e12'
.meas tran t_code5_ps param='t_code5*1e12'
.meas tran t_code6_ps param='t_code6*1e12'
.meas tran t_code7_ps param='t_code7*1e12'
.meas tran t_code8_ps param='t_code8*1e12'
.meas tran t_code9_ps param='t_code9*1e12'
.meas tran t_code10_ps param='t_code10*1e12'
.meas tran t_code11_ps param='t_code11*1e12'
.meas tran t_code12_ps param='t_code12*1e12'
.meas tran t_code13_ps param='t_code13*1e12'
.meas tran t_code14_ps param='t_code14*1e12'
.meas tran t_code15_ps param='t_code15*1e12'
.meas tran t_code15_fall_ps param='t_code15_fall*1e12'
.meas tran tap_step_ps param='t_steps/15*1e12'

* charge a read, second cycle
.meas tran q_code0 integ i(vq0) from=9n to=17n
.meas tran q_code0_fc param='-q_code0*1e15'
.meas tran q_code7 integ i(vq7) from=9n to=17n
.meas tran q_code7_fc param='-q_code7*1e15'
.meas tran q_code15 integ i(vq15) from=9n to=17n
.meas tran q_code15_fc param='-q_code15*1e15'

.control
set num_threads=1
.endc
.end
