Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
through it by hand. A second set of cases came from a later reading of the plan and the
specification. Each case below held for the plan as first written. The table gives the fix in the
design and the test or run that now covers the case; where nothing covers it yet, it says so and the
part is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Input latches capture during CLK low, so an operation issued after edge n runs at n+1 and its
       data is valid only before n+2. Comparing at the next edge reads stale Q: a healthy macro fails
       every step, or passes every step.
     - fatal
     - Latency fixed at execute n+1, sample n+2; the controller tags each read and compares it two
       edges after issue, pipelined four-cycle steps.
     - Controller test bench (``tests/ctrl``, a core model that is wrong outside its valid window);
       macro bench calibration (``calibration_acts``, ``first_pass_in_range``) at five corners.
   * - R2
     - CODE went straight to the tap mux and changed while the previous read's taps fired.
     - serious
     - CODE goes through input latches with A, D, WE and CEN; bridge and d_cosim delays are the kit
       flip-flop's clock-to-Q at each corner.
     - Macro bench at every corner (``pattern``), with the corner's own delay.
   * - R3
     - Latches reopen while a write's wordline and WDEN are still on, so the next cycle's data or
       address reaches the array.
     - fatal
     - Latches open only with CLK low and ACC_OFF, which waits for WDEN off and for the wordlines
       themselves to fall (WLANY, sensed on the wordlines).
     - Macro bench phase 2: write word k, then read word k-1 with opposite data, every bit
       (``pattern``).
   * - R4
     - The isolation devices pass a written-low bitline into the sense amplifier, and the output
       latch takes the write data.
     - serious
     - ISO = SAE or WDEN; the output latch moves only while SAE is high.
     - Macro bench counts any Q change during a write as an error; output latch bench.
   * - R5
     - The wordline closes late after SAE and the delay line runs on writes: read swing and energy
       twice the budget.
     - minor
     - Delay line input gated by read; the selected tap closes the wordline (WLENB), and SAE and
       ISO follow it two inverters later, so the latch fires on the split left when the wordline
       is off (doc/attempts/read_swing.md).
     - ``read_swing`` (macro) and ``resolution_read_swing`` (short forced-code sweep) at every
       corner with 2 samples, at most 500 mV; ``supply_current``.
   * - R6
     - A broken compare or no passing code still meets every locked row through the fallback.
     - serious
     - The bench prints FAIL, the first passing code and the final code; ``cal_cycles`` is counted
       only with FAIL low.
     - Rows ``calibration_acts`` and ``first_pass_in_range`` at five corners; controller test bench
       cases with no passing code and a failing verify.
   * - R7
     - TM raised mid-calibration, TM dropped after reset, and a warm reset overwriting word 15.
     - serious
     - TM sampled at reset release; TCODE registered; word 15 saved and restored.
     - Controller test bench; the macro bench reads word 15 first after calibration and expects
       its power-up contents.
   * - R8
     - The two-code guard was sized at the slow corner, where it is largest.
     - serious
     - Tap step and cell current both measured at every corner.
     - ``bitline_split`` at five corners, two samples. ``make calsweep`` is not built yet.
   * - R9
     - Read SNM with the kit's mismatch at minimum pass gates falls below 120 mV.
     - fatal
     - Cell sized for mismatch by ``make size`` with a 3-sigma allowance.
     - ``read_snm`` (256 cells at each corner); ``make size``.
   * - R10
     - A pull-up ratio near 1 gives a write margin below 300 mV at the write-limiting corner.
     - fatal
     - PR 0.64, taken at the worst corner for writes.
     - ``write_margin`` (256 cells at each corner); ``make size``.
   * - R11
     - A whole-macro transient may take 40 minutes, over the CI budget.
     - serious
     - Only measured nodes saved, no forced small step, delay line idle on writes, device bypass,
       and ``trtol`` kept at 7 where XSPICE would cut it to 1. Only the critical column is simulated
       extracted; columns 0 to 14 take its level with the drawn wiring lumped, as 16 extracted
       columns cost 2399 s of CPU at tt against 1723 s (before the SAE lag; 1526 s for each tt sample
       in CI since). Still over the 12-minute gate.
     - Every macro run prints its CPU time (``cpu_s``); ``macro_cpu`` on ``signoff/pending``.
   * - S1
     - WLEN is cleared only by SAE or the PCLK fall, and the latches open only with the wordline
       off. From a power-up state with WLEN set and CEN_L high, PCLK never rises, WLEN is never
       cleared and reset cannot free the core.
     - fatal
     - WLEN = PCLK and PD and not SENSED: it needs PCLK, so nothing holds the wordline while PCLK is
       low; SENSED is cleared whenever PRE_B is low.
     - ``lockup`` bench: starts with the access latched off, wordline 15 up and SENSED set, and must
       calibrate (rows ``lockup_free``, ``lockup_cycles``).

Second round
------------

The first cut was measured, the read path was planned again, and a reviewer with no part in it read
the specification, the revised plan and the first round's table, hunting faults across the whole
design by hand calculation. S2 is the earlier review's case of supply and temperature change after
calibration, which the first cut did not answer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The controller is d_cosim and draws nothing in ngspice, while its 67 registers keep clocking
       after DONE (about 0.2 mA in the kit's cells): the supply current reads low.
     - serious
     - After DONE (outside TM) the controller's clock is gated by the kit's
       ``sky130_fd_sc_hd__dlclkp_4`` at transistor level in jasper_sram, and the user path into the
       core's input latches goes through kit mux cells selected by DONE; the controller's inputs are
       held low after DONE by kit AND gates, so what stays in d_cosim is static in the window.
     - ``supply_current`` (locked, 0.35 mA) and ``supply_current_target`` (0.30 mA) on the macro
       bench with the gate in transistors: not met, 0.4024 and 0.4032 mA at tt (``make supply-split``,
       schematic column), listed in ``signoff/pending``.
   * - R13
     - Bounding the read swing saves only the bitlines, about 24 uA: the losing sense node still falls
       to 0 V on every read, and a longer pass gate adds wordline current.
     - serious
     - The macro's charge is split by block group on a copy of the macro bench with one supply a
       group (``make supply-split``), so the current is budgeted block by block.
     - The charge table in the README (``make supply-split CORNER=tt``, outside CI). The 0.30 mA
       target and the 0.35 mA limit are not met yet (pending).
   * - R14
     - A row "at the code below the first pass the wordline is already up" is decided within about
       12 ps and would pass or fail by luck.
     - serious
     - No such row. The split at the first passing code is at most one code's split plus 30 mV,
       and SAE at the code below less the wordline's 50% rise is printed with no limit.
     - ``make calsweep`` record (doc/records/calsweep_points.csv: ``dv_first_mv``,
       ``code_split_mv``, ``sae_minus_wl_below_ps``); the ``resolution`` bench prints the same figures.
   * - R15
     - Drift, the resolution sweep and the supply split as macro-class CI benches would take about
       41 minutes of CI before the extracted columns.
     - serious
     - Sweeps are make targets with committed records (``make calsweep``, ``make supply-split``); CI
       keeps one short forced-code run at the worst drift pair (``drift``) and a six-code window of
       the forced-code sweep (``resolution``) in place of the 16-code sweep (``sweep``).
     - CI wall time and the CPU time of one macro run, reported with each closing note.
   * - R16
     - The model's access agreement can pass with its bitline half broken, as everything but the
       resolve time comes from the same block runs.
     - serious
     - Project rows on the model's split at SAE (within 20%) and first passing code (within one
       code) against the transistors; the model's planted fault (one isolation device of the sense
       amplifier at the least width) aims at the first-pass row.
     - ``model`` bench rows model_agreement, model_split and model_first_pass at every corner;
       ``make model`` at the calsweep record's 12 points (doc/records/model.md); the fault
       tests/faults/sense_amp_iso_narrow.patch, which moves the model's first pass at tt from 3 to
       5 (``signoff sim`` on a patched copy).
   * - S2
     - A chip calibrated at 1.98 V and 85 C runs at 1.62 V and -40 C without a reset (or the reverse);
       head, taps and cell current do not scale alike, and every bench calibrates where it measures.
     - serious
     - The code found at one extreme of each process is read at the other (``make calsweep``); CI
       runs one short forced-code macro run at the worst pair.
     - doc/records/calsweep_drift.csv; ``drift_errors`` and ``drift_split`` on the ``drift`` bench.
       The worst pair (ss, calibrated at 1.62 V and -40 C, read at 1.98 V and 85 C) reads without
       error with 78.0 mV (CI drift bench; 52.5 mV before SAE followed the wordline's closing); the README asks for a recalibration after a rise of supply or
       temperature, and ``drift_split`` stays on ``signoff/pending``.

Third round
-----------

The second cut was measured (a fresh clone's CI, a tt macro run with the read path's nodes saved,
and the supply split), and a reviewer with no part in the plan read the specification, the plan's
section on the supply current's third cut and the second round's table, hunting faults by reading
and hand calculation. T10 and T11 were found while the third cut was built, T12 in the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The supply current is 0.4389 and 0.4392 mA at tt, 25% over the locked 0.35 mA. The long
       pass gate gives a 216 fF wordline, the drawn column adds its wiring, SO or SOB falls to 0 V
       in every column on every read, the delay line runs all 16 taps on every read, and control
       nets carry gates sized for margins the leaf benches show with room.
     - serious
     - A charge budget by block group from the repaired supply split (doc/charge_budget.md). Taken
       so far: the delay line held past the selected tap, control drivers of fan-out under 4 shrunk,
       the data latches opened only for writes and the code latches only for a new code. Measured
       and waiting: the head built of the mux's stages (needs the calsweep record rerun) and the
       column's smaller sense amplifier, output latch, write driver and wiring (need the cell
       resized, T10).
     - ``supply_current`` and ``supply_current_target`` on the macro bench, listed in
       ``signoff/pending`` with each step; ``make supply-split`` before and after
       (doc/charge_budget.md).
   * - T2
     - In a write at tt the undriven bitline falls from about 1.97 V to 1.18 V: the cell flips
       slowly (pull-up ratio 1.020 against its bound of 1.026), and no row watches the write's
       completion in the array at the slow corners with mismatch.
     - serious
     - A project row on the write's completion. A write that also holds the undriven bitline at
       VDD was measured on the column's write deck: the far cell flipped 7 to 10 ps sooner and the
       write drew 1.2 to 6.7 fC more a column, because the cell takes its current from the high
       bitline until it flips whether or not the line is held. The write stays one-sided.
     - ``write_completion`` on the ``write_time`` bench (word 15 written both ways on the core, 16
       samples at every corner): 1109 to 1166 ps at ss_cold against 1500 ps, with a write wordline
       of 3.82 to 3.90 ns.
   * - T3
     - ``make supply-split`` fails: the netlist signoff assembles carries column_load, which
       shadows the split level's own ("Too many parameters for subcircuit type column_load").
     - moderate
     - The split copy renames its levels (``column_load_split``, ``sram_core_split``,
       ``jasper_sram_split``).
     - test split-1.7; ``make supply-split`` on both tt samples (doc/charge_budget.md).
   * - T4
     - ``make -s all`` fails: the check that the patched Verilator shim was used greps compile
       lines that ``make -s`` hides.
     - minor
     - The check reads the compiler's dependency file, with the source on the target's line or on
       one of its own (a long path), and the build's own make runs without the caller's flags.
     - test ctrl-3.1; ``make -s all`` on clean clones under short and long folders.
   * - T5
     - A faster delay step was counted at 0.6 pC a pair; with the lvt pull-up kept it is about
       55 ps at tt and saves about 0.08 pC.
     - fatal (for the plan's count)
     - Recounted in the plan; no faster step is built.
     - ``supply_current``; the group table.
   * - T6
     - A standard-Vt timed device spreads the code's split over the corners beyond the 100/45
       window.
     - serious
     - The lvt timed pull-up is kept; the held delay line keeps every code's delay within 2.4 ps
       at tt and 4.5 ps at ss_cold.
     - ``resolution_code_split`` and ``resolution_guard`` at every corner; the delay_line bench.
   * - T7
     - Code latches opened only with the controller's clock lose a verify failure: the edge that
       sets code 15 and FAIL also stops the clock.
     - serious
     - The code latches open only when a code input differs from the latched code (a compare in
       the latch enable cell), so any new code reaches the core whatever the controller's clock
       does, and nothing moves while the code holds.
     - ``verify_failure_code`` on the ``verify_fail`` bench: calibration with every verify forced
       to fail (tests/faults/ctrl_verify_fail.patch applied to a copy of the controller), the core's
       latched code 15 after DONE with FAIL high.
   * - T8
     - A smaller output latch saves about 0.16 pC a pair, not 0.3 pC.
     - serious
     - A latch in which SAE gates one shared device was tried on the leaf bench: it loses its data
       in the hold case (Q moves by 1.80 V) and takes 166 ps against 150 ps, so it is not used.
     - ``out_latch_delay_typical``, ``out_latch_hold``.
   * - T9
     - Counts were off (the delay line's hold, the latch gating), drivers would have grown at a
       fan-out of 4, and a write row on two samples sees about 2 sigma.
     - minor
     - Measured: each running delay step costs 26.3 fC a read at tt (0.30 pC saved at code 4);
       the latch gating takes about 9 uA off the timing group and adds 6.8 uA in the latch and
       interface groups (supply split, doc/charge_budget.md); drivers are only shrunk;
       the write row runs 16 samples of 16 cells.
     - ``write_completion``; ``supply_current``.
   * - T10
     - Taking capacitance off the sense nodes, the output latch's inputs, the write driver or the
       drawn bitlines speeds the bitline in a read (SO and SOB follow it through the isolation
       devices), so the split a code spans rises past the window at sf_cold: 108 mV nominal with
       the column's smaller devices and wiring, and 102.2 mV in one of two samples with the sense
       latch alone shrunk, against 100 mV (84.2 mV nominal on the second cut). The output latch
       alone moves the rule's pass gate from 1.52 to 1.53 um.
     - serious
     - The column's savings are taken only together with the cell sized again by the rule (about
       1.89 um for all of them, a 257 fF wordline), and the calsweep record run again.
     - ``resolution_code_split`` at every corner; the rule's check in ``make size`` (test
       size-kit-2).
   * - T11
     - Inputs that change 0.5 ns after an edge reached a data latch that had not yet closed at
       ss_cold with mismatch (568 ps hold nominal), and the core wrote the next word's data.
     - moderate
     - Lighter latch enables (the latches now on LEN and LENB are 6, not 26) shorten the hold at
       ss_cold to about 274 ps; the write bench changes its inputs 1.5 ns after an edge.
     - ``write_completion`` at every corner with 16 samples. The 274 ps comes from the setup_hold
       bench at ss_cold outside CI; doc/records/setup_hold.md predates the latch enables and has not
       been made again. The macro's path from the controller's registers into the core is not
       checked against the hold.
   * - T12
     - The documents gave the core's negative input setups as the macro's; at its pins CEN, WE, A
       and D first pass a kit mux2_1.
     - moderate
     - The documents say where the figures hold.
     - None: no pin figure is measured.
