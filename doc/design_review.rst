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
