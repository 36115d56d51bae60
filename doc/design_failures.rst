Design failures
===============

Each failure met while designing, with its cause and the fix. Figures name the bench and corner that
showed them; all are from the schematic.

Delay line took xschem's own symbol
   The first netlist of ``delay_line`` had the ports ``nap nam nbp nbm z0 td``. Cause: xschem's device
   library has a ``delay_line.sym``, found before ours on the library path. Fix: ``cells/xschemrc``
   puts the project's cells first.

Code 0 fired after the wordline opened
   The core bench at tt gave a head margin of -269 ps: sense enable at code 0 came 269 ps after PD
   allowed the wordline, so no code could fail and calibration could not act. Cause: the tap mux
   (about 170 ps) and a 4/2 um sense-enable inverter into about 170 fF (200 ps) made the code-0 path
   slower than the six-step head. Fix: 10/5 um SAE inverter, stronger PCLK and DLIN gates, head
   lengthened to eleven steps; head margin +98 ps at tt (core bench).

Wordline closed late after sense enable
   The wordline fell 460 to 530 ps after SAE (core bench, tt). Cause: SENSED was set from the heavily
   loaded SAE through a NOR latch, and WLEN was driven by a 2/1 um inverter into the 16 row gates.
   Fix: a NAND latch set from SAEB and cleared while PRE_B is low, and a 3/2 um WLEN inverter; 275 ps.

Controller vector bits above 31 aliased
   ngspice's stock Verilator shim shifts an ``int``, so bit 39 of a 40-bit vector came out as bit 7.
   The controller's vectors are 45 and 33 bits wide. Fix: ``make ctrl`` builds with a copy of the
   shim whose shifts are 64-bit; the smoke run checks bits 44, 36 and 32.

vlnggen named the library after its first source
   A ``.sv`` source gave a file called ``.so``. Fix: the build includes the sources from a generated
   ``sram_ctrl.v``.

Verilator started every flip-flop at zero
   With an active-low synchronised reset there was no falling edge to reset on, so until the first
   clock edge the core was enabled with code 0. Fix: the synchronised reset and the stored core enable
   are active high.

d_cosim that cannot load its library runs on silently
   ngspice goes on with every output at 0. Fix: the smoke run checks that outputs change, and the
   macro bench checks that calibration finishes.

The skewed corners are the other way round
   In this kit the ``sf`` process gives a fast NMOS and a slow PMOS (pass-gate current 205 uA against
   187 uA at tt, pull-up 23.3 uA against 28.3 uA, 25 C, 1.8 V), and ``fs`` the reverse. Read SNM is
   therefore worst at sf_cold and write margin at fs_hot, not as the plan expected. Fix: the sizing
   rule evaluates every corner and takes each ratio at its worst one; both rows run at all five corners.

Sizing rule oxide unit
   ``make size`` used the oxide thickness in nm where um was meant, giving C_word 22.7 fF instead of
   55.9 fF. A hand check caught it; a test now covers it.

Write-margin ramp too fast
   A 400 ns bitline ramp read the write margin 3.6 mV low against a 4 us ramp. Fix: 1 us, within
   0.8 mV.

Shared control nets too slow from a small buffer
   Driving PRE_B and WDEN (60 to 90 fF) from a kit buf_2 in the periphery benches gave edges of about
   1 ns at ss_cold, so precharge was still on when the wordline rose. Fix: those benches drive the
   nets with an x8 kit buffer, and the timing block drives them with 4/2 and 3/1.5 um inverters.

First output latch too slow
   NMOS stacks into a minimum keeper, with Q taken through an inverter, gave 250 ps at tt for a
   falling Q. Fix: Q is the latch node, pulled down by an SAE stack and up by a NAND-gated 3 um PMOS;
   128 ps at tt (out_latch bench).

The sense amplifier's winning side dips hard
   The winning node falls to about VDD - |Vtp| (1.04 V at ss_cold) before it recovers, so a latch path
   gated by SO or SOB through a PMOS would conduct. Fix: the output latch reads SO and SOB through
   inverters with a threshold near 0.45 VDD.

Same-data read kick on Q
   A read of the data Q already holds moves Q by about 95 mV while SAE is high: the stack's middle node
   is pushed below ground during writes and shares charge with Q at SAE. Kept: it is bounded by the
   ``out_latch_same_read`` row (150 mV), and with SAE low Q moves at most 3.2 mV.

Macro run too slow
   The first tt macro run took 26 minutes of CPU. Causes: an operating point that needed dynamic gmin
   stepping (47 s), no device bypass, and idle cycles before the user phase. Fix: device bypass is
   on, and the user phase starts at the controller's own 32-cycle budget. The run was also started
   from its bare initial conditions for a while, which the next note undoes. That gave 859 s (``signoff sim ... macro --corner tt``,
   nominal). The rest came from XSPICE, which cuts ``trtol`` from 7 to 1 once an A device is in the
   deck, so the macro took about twice the time steps of the core's own benches. Fix: the macro deck
   sets ``xtrtol=7``, the value every other bench runs at; 467 s of one core at tt.

Marginal codes decided within numerical tolerance
   With ``trtol`` 1 the nominal tt macro run passed first at code 5, and with 7 at code 7 (access
   1.21 ns against 1.44 ns, split at SAE 468 mV against 1109 mV, no errors in either). Cause: at
   codes 5 to 7 SAE rises within about 100 ps of the wordline (core bench, tt: wordline 1058 ps and
   code-0 SAE about 630 ps after CLK, about 70 ps a code), so with no mismatch the latch resolves on
   a split that is still forming. Kept: the calibration's two codes of guard cover it, and the
   sampled runs, whose offsets decide such codes, are the ones judged.

A code bit lost at start-up
   One sf_cold sample of the first full sign-off run calibrated with bit 3 of the code stuck at 0:
   the core ran codes 0, 4, 6 and 7 while the controller searched 8, 12, 14 and 15, the verify
   passed at what it took for 15, and the pattern then read 123 wrong bits at code 7 (access
   4.61 ns). Cause: started from bare initial conditions (``uic``), the core's first picoseconds
   kicked CLK to 0.94 V and RST_N below half supply. The controller reset on that glitch, but
   d_cosim never passed the new code bits on, so the bridge kept 0 while the controller held 15.
   d_cosim cannot take back output made in a time step that ngspice later rejects, and the start
   from bare initial conditions is where steps are rejected. The other sample, and every other
   corner, lost nothing. Fix: the
   macro bench starts from an operating point with its initial conditions held, and asserts RST_N
   at 1 ns on a clean edge; both sf_cold samples then read no wrong bit (access 2.04 and 2.07 ns,
   first passing code 7 and 8, ``signoff sim ... macro --corner sf_cold --samples 2``).

Second cut
----------

The sizing rule was printed and never applied
   ``make size`` printed the read current the rule needs (11 uA at tt) and the pass gate was chosen
   from the mismatch allowance alone, so the cell gave 136 uA: one code added 300 to 400 mV of split
   and calibration landed SAE at 634 to 1578 mV. Fix: the rule sizes the pass gate from the read
   current that one code's split over one tap step needs, with a velocity-saturated current model
   fitted to the kit, and ``make size`` fails when cells/bitcell.sch differs from it: pass gate
   0.42/1.52, pull-down 0.82/0.15, pull-up 0.42/1.49; 52.7 to 85.0 mV a code by the rule.

Every fourth delay-line step long
   With the mux pass gates hung on the taps, every fourth step was about 22 ps longer than the others
   (core level, tt). Cause: a tap that fed an open first-level pass gate also charged the second
   level through it. Fix: each tap drives the next tap and one minimum inverter into the mux, and a
   dummy 17th tap loads the last; steps uniform within the measurement (delay_line bench).

Simulator tolerance moved sense enable by two codes
   At the default ``reltol`` of 1e-3, sense enable at code 15 came 145 ps later at tt than at 1e-4,
   and the delay-line steps came about 10% long and uneven (core bench). Device bypass was not the
   cause (1e-3 without bypass gave the same). Fix: the core, forced-code sweep and macro benches run
   at ``reltol`` 3e-4, within 11 ps of 1e-4 at 0.6 of its CPU time; the delay-line bench at 1e-4.

Delay line too slow to reset
   With the step's first pull-up and second pull-down at 0.42 um, the falling edge took 165 ps a
   step: code 15 took 4.26 ns to reset at ss_cold against the 4 ns of CLK low, so the next read
   would fire SAE at once (delay_line bench). Fix: first pull-up 1.0 um and second pull-down
   0.64 um: 2.41 ns at ss_cold, and the timed rising step went from 54.6 to 64.5 ps at tt.

Wordline closed 127 ps after sense enable
   With the selected tap closing the wordline, it fell 127 ps after SAE at tt (core bench, code
   15), over the 120 ps budget. Fix: the wordline-enable pull-up on TAPB 6 um, the predecode NOR's
   pull-down on WLENB 4 um, the row gate's pull-up on PE 6 um and the driver's pull-down 10 um;
   69 ps at tt.

Forced-code sweep too long for its time-out
   At ``reltol`` 1e-4 the 16-code sweep took over 30 minutes at tt, ss_cold and sf_cold and was
   stopped by the bench's time-out; at 3e-4 it takes 935 to 1226 s. Fix: the full sweep is bench
   ``sweep`` for ``make calsweep`` only, and CI runs ``resolution``, six codes around the first
   pass of the calsweep record (441 s at tt).

Magic loaded the kit's sense amplifier
   The first DRC of the drawn sense amplifier found 417 violations in a cell that was being
   drawn from empty. Cause: ``load sense_amp`` found ``sense_amp.mag`` of the kit's SRAM macros on
   Magic's default search path, and the script painted over it (``write_driver`` is there too).
   Fix: ``layout/column.tcl`` sets the search path to its own output folder.

Cells of an earlier run painted over
   A second run of the bitcell drawing gave shapes offset by 0.09 um, the change of cell width
   between the runs. Cause: ``load`` read the ``.mag`` left by the first run and the new shapes
   went on top. Fix: the script deletes ``build/column/*.mag`` before drawing.

Implant slivers where the taps meet the cells
   Magic's own rules passed, but the kit's KLayout deck found 4 ``nsdm.2`` and 4 ``psdm.2``
   violations (implant narrower than 0.38 um) at the three tap straps of the array (signoff run on
   signoff/column.toml, drc only). Cause: Magic's GDS output bridges implants of one kind that are
   closer than 0.38 um, and the other kind's implant then cuts the bridge into slivers. Fix: the
   taps keep their implant 0.38 um from the cells'; a strap is 1.97 um tall instead of 1.24 um.

Magic exits with status 0 after a script error
   An error in a sourced script stops the script, but Magic then reads its standard input and
   exits with status 0, so make went on with an old or missing GDS. Fix: the script's main part
   runs under ``catch`` and exits with status 1; make deletes the GDS first and checks it.

Storage nodes lost under a layout fault
   With a copy of the layout that had every bitline contact removed, LVS failed as it should, but
   the column bench could not run: when the match fails only nets labelled in the top cell keep
   their names, and the bench's ``.ic`` names the storage nodes of all 16 rows, of which only
   row 15 was labelled. Fix: the storage nodes of every row are labelled in the top cell; the same
   broken copy then ran and printed 17 wrong bits (column bench, tt).

Supply current over the limit
   The second cut draws 0.4024 and 0.4032 mA at tt (``make supply-split CORNER=tt``, schematic
   column) against the locked 0.35 mA, where the first cut drew 0.351 mA. Cause: the long pass gate
   the sizing rule asks for makes a wordline of about 200 fF (56 fF before), the wordline, SAE and
   ISO drivers were widened for the closing and the sense-enable edge, and the head and timing
   group alone takes 122.5 uA; the bounded read swing saved less than these cost. Not fixed yet:
   the charge table in the README is the budget for the next attempt, and both supply rows are on
   the pending list.

Macro run three times slower
   One tt macro run took 1525 s of CPU (reltol 3e-4), against 467 to 568 s for the first cut at
   the default tolerance: 1.4 times from the tolerance and about twice from the circuit. Not fixed;
   on the pending list against the 12-minute budget.

Out of memory with eight core-level runs
   A macro run on the extracted columns was killed by the kernel's out-of-memory handler while six
   forced-code sweeps and two other runs were going. Cause: each core-level ngspice run holds about
   2.7 GB (the macro 3.1 GB) with the kit's models, so eight of them exceed the machine's 24 GB.
   Fix: ``make test`` runs signoff with 6 jobs (``SIGNOFF_JOBS``), and sweeps outside CI are run
   with at most 6 jobs.

Storage-node names differ between the schematic and the extracted column
   The schematic column spells a storage node ``xcol3.x7.q``, its flat extraction ``xcol3.x7_q``.
   An ``.ic`` on a node that is missing is only a warning in ngspice, but with a ``{vdd}`` value it
   is a syntax error, and signoff voids a run on either. Fix: the macro and sweep benches read the
   netlist they are given and spell the names as it does (scripts/netnames.tcl); the core deck
   names the extracted column's labels.

Macro on extracted columns past its time-out
   In CI on a clean clone, all six first macro runs on 16 extracted columns (6 at once) were
   stopped by the bench's 40-minute time-out. Measured alone afterwards, one tt macro run on 16
   extracted columns took 2399 s of CPU (``signoff sim signoff/sram.toml macro --corner tt
   --samples 0``, eight core-level runs on the machine) against 1547 s on the column's level (five
   runs on the machine): the drawn column has 135 devices to the level's 112 (sense-amplifier
   fingers and dummies) and 450 capacitors, and ten such runs would take CI past its 120-minute
   limit. Fix: only the critical column 15 is the extraction; columns 0 to 14 are ``column_load``,
   the column's level with each net's drawn wiring lumped to VSS (scripts/column_load.tcl). The
   rows measured on the critical column (access, split, swing) come from the extraction. Sixteen
   extracted columns stay on the pending list.

The column's level without wire loads reads another circuit
   With every column on the column's own level and no wire loads (the configuration CI used after
   the time-outs), the tt macro run gave a split at SAE of 345 mV and a read swing of 767 mV
   (``signoff sim signoff/sram.toml macro --corner tt --samples 0``), where 16 extracted columns
   gave 184 and 338 mV with the same codes (first pass 4, calibrated 6), and sf_cold missed the
   split and swing rows. Cause: the level leaves out the drawn wiring, 12.6 fF on each bitline and
   6.6 to 7.1 fF on each sense node (the extraction as build/column/column_load.spice lumps it);
   make size puts C_bit at 30.8 fF by hand and 41.7 fF with the drawn wire,
   so the bitline slews faster under the same sense-enable timing, which was set on the extracted
   column. Fix: the critical column is simulated extracted and the other columns carry the drawn
   wiring (``column_load``).

Drift bench without the clock gate's cells
   The first run of the drift bench at the worst pair of the full calsweep record stopped at once:
   ngspice knew no ``sky130_fd_sc_hd__dlclkp_4``. Cause: the clock gate, muxes and AND gates were
   added to jasper_sram and to the cell lists of the macro and lockup benches, but not to the drift
   bench, which runs the same macro deck and had not run since. Fix: the drift bench lists the
   macro bench's cells.

Sweep points past their time-out under load
   Two calsweep points (tt and ff at 1.62 V and -40 C) were stopped by the sweep bench's 45-minute
   time-out while seven core-level runs shared the machine; alone they took 2099 and 2260 s of CPU.
   Fix: the sweep bench, which only make calsweep runs, allows 90 minutes; the two points were run
   again.

Read swing over 500 mV at sf_cold: the latch pulled the bitline, and SO lagged it
   At sf_cold both mismatch samples read with 519 to 553 mV of swing (CI run of 3e28170). The
   waveform of the resolution bench at the calibrated code showed two causes: SO and SOB follow
   the bitlines through the 1 um isolation devices about 100 ps late, so the first pass needed
   165 mV of bitline split for 46 mV at the latch; and after SAE the latch pulled SO to ground
   while ISO was still rising, taking the low bitline with it from 1.37 V to 1.08 V. Closing the
   isolation before SAE (attempt 2) froze the lagging split and made it worse; a faster ISO
   (attempt 3) gained nothing (doc/attempts/read_swing.md). Fix: SAE and ISO now fire two
   inverters after the tap that closes the wordline, so the bitline stops moving as the latch fires
   and the latch pulls it only about 40 mV further (SO and SOB still hold only about half of the
   bitline split at SAE): at sf_cold the swing is 290 to 310 mV and the calibrated split 286 to
   308 mV (resolution bench, 2 samples), at tt 199 and 213 mV (nominal).

Controller missed setup at the slow corner after the stock flow
   Through the stock OpenROAD flow at 125 MHz (``make flow``), the controller and its clock gate
   routed without violations and held with 0.120 ns to spare, but missed setup by 2.634 ns at
   ss_n40C_1v60 with the 5% derate (+1.968 ns at ff_100C_1v95; ``signoff sim signoff/sram.toml
   flow`` at ed7b132, routed layout, OpenRCX parasitics). The read data enters at the
   specification's 4.0 ns access plus the and gate (4.5 ns in the constraints), and then passed the
   16-bit compare, the search update (lo, hi and their midpoint), the next code and the first pass
   in the same cycle, about 6.5 ns of logic at the slow corner. Register to register, the worst path
   (lo and hi to first) missed by 0.30 ns through a chain of adders. With the kit's full adders
   mapped in, the miss was 3.7 ns after clock tree synthesis, so the flow maps adders to plain
   gates. The macro bench did not show this, because d_cosim evaluates the logic at once and delays
   only its outputs. Fix: while the search runs, the code is the midpoint, and the next code, the
   end of the search and the new lower bound for a pass and for a fail are registered at the edge
   after lo, hi and the code change, at least three edges before the compare that picks one. The
   read data then drives only the 16-bit compare and the final select, and each path between
   registers holds at most one short adder. The behaviour at the ports is kept. Outside the
   project's tests, a lockstep Verilator simulation of the two versions compared every output after
   each of 10.3 million edges of random inputs (resets at any time, test mode, every first code and
   each failure) and found no difference, and a k-induction proof in SymbiYosys (depth 40, the
   asynchronous reset taken at clock edges) found every output of the two equal at every edge. The
   same flow now gives setup slack 0.273 ns at ss_n40C_1v60 and 2.643 ns at ff_100C_1v95, and hold
   slack 0.284 and 0.223 ns, with 0 routing violations (``signoff sim signoff/sram.toml flow`` at
   4b00bec).

Read-path model: low codes passed, and the split was fitted over the wrong range
   The first fit at tt let code 2 pass on the model (split 15.8 mV at SAE) where the transistors
   read it wrong, because the tap there closes the wordline before it has reached half supply,
   and the model opened the cells for any positive width between the wordline's 50% points. A
   bitline slew fitted between 25% and 75% of code 15's split also ran low for the calibrated
   splits. Fix: a wordline pulse narrower than its own 10-90% edge (114 ps at tt, from the same
   core read) opens no cell, and the slew is fitted between 5% and 40% of code 15's split. The
   model's first pass at tt then equals the record's (3), and at the 12 points of the record it
   is within one code.


Write-margin deck measured twice once it wrote its sweep
   The cell_write deck gained a control block that runs the transient and writes the bitline sweep
   for the datasheet's plot. Without a quit at its end, ngspice ran the deck's analysis again after
   the control block, and the second pass printed every measurement as failed. Fix: the control
   block ends with quit; the write margin at tt is unchanged (628.68 mV, nominal).

Write-completion bench: the next word's data reached a latch that had not closed
   The first cut of the write-completion bench (benches/write_time.tcl) presented each write's
   data 0.5 ns after the edge before it, as the forced-code sweep does. With 16 mismatch samples at
   ss_cold, 4 runs failed: a cell of word 15 never flipped. In sample 2 the data latch of bit 9
   still passed D9 when the next word's data arrived (its output fell 0.6 ns after the pin
   changed), so the write driver turned to the other bitline 0.2 ns after the wordline rose and the
   cell was written back. The input latches' hold at ss_cold is 568 ps nominal (WE,
   doc/records/setup_hold.md), more than the bench left. Fix: the bench changes its inputs 1.5 ns
   after an edge; the 16 samples at ss_cold then give 1115 to 1147 ps (``signoff sim -j 2
   signoff/sram.toml write_time --corner ss_cold``). The macro's own inputs come from the
   controller's registers through kit muxes and are not checked against this hold.

Controller build refused its own shim in a long folder
   ``make ctrl`` in a copy of the project under a folder of about 30 characters stopped with
   "patched shim not used", although the patched shim had been compiled. Cause: the rule looks for
   the shim's path on the target's line of the compiler's dependency file, and the compiler moves
   the first prerequisite to a line of its own once the target's line would pass about 72
   characters, which happens when the project's path is longer than about 18 characters. Fix: the
   check takes the path on the target's line or on a line of its own; ``make -s ctrl`` then builds
   in a clone under a 45-character folder.

Code latch opened too slowly for the setup and hold bench at ss_cold
   With every device of the code latches' enable at the least width, the setup and hold bench at
   ss_cold stopped with "the output does not follow the data with the latch open": a code moved
   with the latch open reached CL0 940 ps after the pin (in_latch bench, ss_cold), while the bench's
   reference pulse lasts 0.9 ns. Cause: the enable's two-high pull-up stack at 0.42 um and the
   0.42 um fall of CLENB, in series with the compare. Fix: a 0.84 um stack and a 0.64 um fall
   give 645 ps at ss_cold and 369 ps at tt (in_latch bench), and the bench then measures the code
   class at both corners.

A footer on the delay step slowed the step
   Holding the delay line past the selected tap puts an nfet gated by the step's enable under the
   first stage's pull-down. With that stage's N1 kept at 0.64 um on a 2.0 um footer, the step grew
   from 64.4 to 70.0 ps at tt and code 15 fired 88 ps later (delay_line bench, tt). Fix: N1 0.74 um
   on a 4.0 um footer; every code's delay is then within 2.4 ps of the unheld line at tt and 4.5 ps
   at ss_cold, and the step within 0.2 ps (delay_line bench, tt and ss_cold).

A smaller sense-enable NAND shortened SAE's lag
   The SAE NAND drives only the 2/1 um inverter of the lag, so it was shrunk from 5/5 to 3/3 um.
   TAP then carried 6 um instead of 10 um and SAE rose about 30 ps earlier behind the wordline's
   closing tap: at tt SO - SOB at the calibrated code fell from 118.8 to 91.5 mV and the split at
   SAE from 233.5 to 199.5 mV (resolution bench, tt, nominal). Fix: the NAND stays at 5/5 um, as
   its size sets part of the lag.

Split a code over 100 mV at sf_cold with only the sense latch shrunk
   With the sense latch's pairs and tail shrunk (pfet 1.68/0.15, nfet 2.4/0.3, tail 1.68 um) and
   the isolation devices kept at 1.0/0.15 um, the drawn bitline wiring stays within 0.124 fF of
   before, and the nominal short forced-code sweep at sf_cold gives 90.6 mV a code against 84.2 mV
   on the second cut (``signoff sim signoff/sram.toml resolution --corner sf_cold --samples 0``).
   With the row's two mismatch samples (``--samples 2``) one sample gives 102.2 mV, against the
   100 mV of resolution_code_split. Cause: SO and SOB follow the bitlines through the isolation
   devices while ISO is low, so the latch's smaller gates and drains take capacitance off the
   bitline as seen by the cell, and the bitline slews faster at the same delay step. Not fixed:
   the cell sized again by the rule on the new extraction, or a shorter step, would bring it back.

Write driver sized at ss_cold missed its pull at fs_hot
   With the pull-down stacks at 1.2/0.15 um the write driver pulled the bitline below 10% in
   388.1 ps at ss_cold, within the 400 ps of ``write_pull``, but took 432.0 ps at fs_hot
   (``signoff sim signoff/sram.toml write_driver``, one corner a run). Cause: the stacks are
   nfets alone, so the slow-nfet corner at 85 C is slower than ss_cold for this pull, while
   earlier sizing had been checked at ss_cold only. Fix, kept in
   doc/attempts/supply_current_4_column.patch and not adopted: 1.35/0.15 um, the least width that meets
   the row at every corner (386.9 ps at fs_hot, 354.0 ps at ss_cold).

A two-sided write drew more charge, not less
   Holding the undriven bitline at VDD through a pfet while the other is pulled low kept it within
   238 to 358 mV of VDD in a write, against 788 mV of fall with the one-sided driver, but the
   column drew 1.2 to 6.6 fC more in a write and its precharge, and the far cell flipped only
   about 10 ps sooner (own deck at tt, nominal: one column of the schematic bitcells with the drawn
   bitline wiring, write and precharge each way). Cause: the flip is set on the driven side, where
   the long pass gate pulls the cell's high node toward the low bitline against its pull-up, so a
   held high side barely shortens it; until the flip the cell draws current from the high bitline
   either way, and a line held at VDD gives more current than a floating one that sags. Not
   adopted: the write driver stays one-sided.

Output latch with one shared SAE device lost its data
   A latch in which SAE gates one nfet shared by the set and reset paths, with a separate inverter
   driving Q, moved Q by 1.80 V in the out_latch bench's hold case (tt, schematic), and its
   fastest variant took 166 ps against the 150 ps typical row. Cause: the bench drives SO and SOB
   both low while SAE is low, so both data devices conduct and join the two latch nodes through
   the shared node. Not adopted: the smaller latch in doc/attempts/supply_current_4_column.patch
   keeps one SAE device in each path.

Short pfet fingers broke the drawn sense amplifier's rows
   The latch's pfet fingers at 0.15 um, drawn on the 0.29 um diffusion pitch, gave poly and local
   interconnect notches next to the gate contacts, which had stood centred over the drains with
   0.3 um fingers (``signoff run signoff/column.toml --only drc``: poly.2, li.3, met1.2). The
   narrower n fingers (0.6 um) with two contacts also brought their contacts' interconnect within
   0.16 um of the gate bars. Fix, in the column of doc/attempts/supply_current_4_column.patch: the p rows keep the n rows' pitch with 0.44 um diffusions, a gate
   bar of short fingers is as tall as its contact's pad, the n rows' gaps are 0.30 um, and the
   amplifier's n-well widens to the p rows.

Output latch's hold figure no longer judged
   With the smaller output latch, Q moves by only 0.95 to 1.56 mV in the hold case over the five
   corners, and signoff reports ``out_latch_hold`` as not measured, taking a figure this far under
   its 50 mV limit for one printed in another unit. The bench prints it in mV, as before. Not fixed
   here, as that latch is not adopted: with it, the out_latch bench in the sign-off configuration needs ``as_printed =
   ["q_excursion_mv"]``, as the write driver and precharge benches have for their small figures.

Output latch merged, then taken out: it moved the sizing rule's cell
   The smaller output latch (input gates 0.64/0.42 um) was merged with its leaf rows met, and the
   rule's parameter file was brought to its sizes. ``make size`` then asked for a 1.53 um pass gate
   and a 1.50 um pull-up against the cell's 1.52 and 1.49, and test size-kit-2 failed: the latch's
   input gates sit on SO and SOB, which follow the bitlines through isolation in a read, so they
   are part of C_bit. Fix: the output latch went back to the second cut's sizes, and it waits with
   the column's other steps for the cell's resize (doc/attempts/supply_current.md).
