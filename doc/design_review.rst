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
     - Delay line input gated by read; SENSED, set from SAEB, clears WLEN.
     - Macro bench prints ``read_swing_mv``; ``supply_current``. The cell's read current is four
       times the plan's, so the bitline still reaches ground before the wordline closes (see the
       design failures).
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
     - Only measured nodes saved, no forced small step, delay line idle on writes, no operating
       point (the run starts from its initial conditions), device bypass, and ``trtol`` kept at 7
       where XSPICE would cut it to 1.
     - Every macro run prints its CPU time (``cpu_s``).
   * - S1
     - WLEN is cleared only by SAE or the PCLK fall, and the latches open only with the wordline
       off. From a power-up state with WLEN set and CEN_L high, PCLK never rises, WLEN is never
       cleared and reset cannot free the core.
     - fatal
     - WLEN = PCLK and PD and not SENSED: it needs PCLK, so nothing holds the wordline while PCLK is
       low; SENSED is cleared whenever PRE_B is low.
     - ``lockup`` bench: starts with the access latched off, wordline 15 up and SENSED set, and must
       calibrate (rows ``lockup_free``, ``lockup_cycles``).
