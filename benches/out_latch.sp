output latch: SO/SOB to Q delay, Q hold while SAE is low and SO/SOB move
vdd vdd 0 {vdd}

* SO/SOB as the sense amplifier drives them, through 1 kohm. After SAE both dip to 60% of
* VDD, then the losing side falls and the winning side recovers. Reads of 1 at 1 ns and
* 8 ns (SOB falls) and of 0 at 11 ns and 18 ns (SO falls), so the second read of each value
* leaves Q where it is. Between them, with SAE low, SO and SOB fall and rise as in writes.
vso so_src 0 pwl(0 {vdd} 1.2n {vdd} 1.3n {0.6*vdd} 1.6n {vdd}
+ 4n {vdd} 4.1n 0 5n 0 5.1n {vdd} 5.5n {vdd} 5.6n 0 6.5n 0 6.6n {vdd}
+ 8.2n {vdd} 8.3n {0.6*vdd} 8.6n {vdd}
+ 11.2n {vdd} 11.3n {0.6*vdd} 11.4n 0 13.1n 0 13.2n {vdd}
+ 15.5n {vdd} 15.6n 0 16.5n 0 16.6n {vdd}
+ 18.2n {vdd} 18.3n {0.6*vdd} 18.4n 0 20.1n 0 20.2n {vdd})
vsob sob_src 0 pwl(0 {vdd} 1.2n {vdd} 1.3n {0.6*vdd} 1.4n 0 3.1n 0 3.2n {vdd}
+ 5.5n {vdd} 5.6n 0 6.5n 0 6.6n {vdd}
+ 8.2n {vdd} 8.3n {0.6*vdd} 8.4n 0 10.1n 0 10.2n {vdd}
+ 11.2n {vdd} 11.3n {0.6*vdd} 11.6n {vdd}
+ 14n {vdd} 14.1n 0 15n 0 15.1n {vdd} 15.5n {vdd} 15.6n 0 16.5n 0 16.6n {vdd}
+ 18.2n {vdd} 18.3n {0.6*vdd} 18.6n {vdd})
rso so_src so 1k
rsob sob_src sob 1k
vsae sae_src 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0
+ 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0 18n 0 18.1n {vdd} 20n {vdd} 20.1n 0)
xbsae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* estimated sense amplifier drains and gates on SO/SOB, with their wires
cso so 0 8f
csob sob 0 8f

xdut so sob sae q vdd 0 out_latch
xbq q 0 0 vdd vdd qx sky130_fd_sc_hd__buf_2
cq q 0 10f
.ic v(q)=0 v(xdut.qk)={vdd}

.save v(so) v(sob) v(sae) v(q)
.tran 20p 22n

* delay: the falling input at 50% to Q at 50%
.meas tran t_set trig v(sob) val={vdd/2} fall=1 targ v(q) val={vdd/2} rise=1
.meas tran t_reset trig v(so) val={vdd/2} fall=1 td=11n targ v(q) val={vdd/2} fall=1
.meas tran ol_delay_ps param='max(t_set,t_reset)*1e12'

* hold: Q's largest move while SAE is low and SO/SOB move (writes and precharge)
.meas tran q_low1 min v(q) from=3.5n to=7.9n
.meas tran q_high0 max v(q) from=13.5n to=17.9n
.meas tran q_excursion_mv param='max(vdd-q_low1,q_high0)*1e3'

* a read of the data Q already holds: only a short kick from SAE and the pull-up's gate
.meas tran q_same1 min v(q) from=7.9n to=10.9n
.meas tran q_same0 max v(q) from=17.9n to=22n
.meas tran q_same_read_mv param='max(vdd-q_same1,q_same0)*1e3'
.control
set num_threads=1
run
quit
.endc
.end
