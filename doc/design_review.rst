.. ----------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their cover
.. ----------------------------------------------------------------------------

=============================
grillquad design review table
=============================

1 Findings
==========

The plan was reviewed before any design work against the specification alone.
Each finding below is kept with the case that broke the plan, its severity, the
change made and the test or run that covers it. A cover that is not built yet
is named, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A pump trim that followed the band code set Icp about 15% low at ss and
       20% high at ff, because Kvco at 4.8 GHz does not depend on the band.
       The loop gain reached 0.64 and 1.55, a bandwidth of 1.72 and 4.57 MHz.
     - Serious
     - TRIM is a register written once from the pump bench and never follows
       the band code.
     - Rows bandwidth_low and bandwidth_high over every band that covers 4.70
       to 4.90 GHz (model, pending).
   * - R2
     - A beta-multiplier current as pump reference moves Icp·R1 by +29% at ss
       and -23% at ff, a bandwidth of 4.36 and 1.77 MHz.
     - Serious
     - The pump reference is a fixed fraction of vdd across a res_high_po
       resistor, the loop filter's type. The beta multiplier biases only the
       replica amplifier.
     - Bench ``pump``, rows pump_icp_r1 at every corner, and the bandwidth
       rows.
   * - R3
     - With ±15% on Kvco and ±12% on Icp·R1 the margin fell to 53.8° at ss and
       the bandwidth to 2.01 MHz at ff.
     - Serious
     - 66° at tt, third pole at 8 times the bandwidth, C1/C2 near 73, Kvco
       within ±10% over the used control range and Icp·R1 within ±8%.
     - Bench ``pump`` (rows pump_icp_r1 and pump_mismatch), rows
       bandwidth_low, bandwidth_high and phase_margin (model, pending).
   * - R4
     - A 256-cycle search window with a one-count dead band ended up to 71 MHz
       from 4.8 GHz at ss, beyond the 62.5 MHz reach of the varactor.
     - Serious
     - The search window is 512 reference cycles, so the worst landing is
       about 52 MHz off.
     - Row lock_time at every corner and a logic bench case with a one-count
       error at each search step (logic and model, pending).
   * - R5
     - A loop railed 10 MHz short reads 1,021.9 counts a window, inside ±3,
       while the detector slips cycles.
     - Serious
     - Locked needs a window within ±1 of 1,024 and then a running difference
       within ±3. Four windows without lock set cal_fail.
     - Logic bench case with a 0.2% offset, row monitor_quiet (logic,
       pending).
   * - R6
     - A missing reference stops clk, so the monitor freezes with locked set.
     - Serious
     - A toggle flop on clk is watched from the tap domain, and 15 tap cycles
       without a change clear locked and set lol.
     - Logic bench case that stops the reference in lock (logic, pending).
   * - R7
     - A first TSPC that drops pulses at a fast trial code makes the band look
       slow and drives the search to code 0.
     - Serious
     - The chain divides correctly up to the top of the bank plus half a band
       span, 2.54 GHz at ss, 2.68 GHz at tt and 2.85 GHz at ff at the first
       TSPC.
     - Bench ``divider``, rows divider_fmax_ss, divider_fmax_tt and
       divider_fmax_ff.
   * - R8
     - The benches summed to about 149 CPU-minutes, near 90 minutes of CI on
       two cores.
     - Moderate
     - One transient per corner sweeps the bank by PWL after a single
       start-up.
     - The CPU time of each bench and the wall time of ``.ci/run`` are given
       with every landing.

2 Cases from a second review
============================

A second reading of the plan raised three more cases. Each was run on the
schematic at the shortest bench that shows it, and each held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R9
     - The coupling admits the reversed quadrature order, where Q leads I.
       Kicked with Q 52 ps ahead of I at tt, the oscillator stayed reversed at
       4.625 GHz with 0.87 V amplitude, against 4.763 GHz and 0.96 V in the
       wanted mode. The loop would lock on it and clk_q would lead clk_i.
     - Serious
     - Open. A flip-flop that samples Q on the rising edge of I gives the
       order, and the sequencer restarts the oscillator until it reads the
       wanted order, before the band search.
     - A QVCO bench case seeded in the reversed order at every corner
       (pending).
   * - R10
     - No row observed clk_i and clk_q, so dead or skewed output buffers would
       pass while the loop, taken ahead of the buffers, still locked. At ss a
       0.2 V input does not toggle the buffer chain, and 1 ps of buffer
       mismatch is 1.7° at 4.8 GHz.
     - Serious
     - The loop bench's transistor run checks that both outputs pass 10% and
       90% of vdd into 20 fF, and measures the lag of clk_q behind clk_i at
       the buffer outputs. The mismatch bench is to include both loaded
       buffers.
     - Rows clock_levels and clock_quadrature at every corner (schematic, no
       mismatch). Row quadrature with buffers and mismatch (pending).
   * - R11
     - At a fixed code and vctrl the oscillator drifts from 4.840 GHz at
       -40 °C to 4.782 GHz at 105 °C, 58 MHz, and by 21 MHz from 1.71 to
       1.89 V. A band chosen cold has about 11.5 MHz of room, so a loop
       started cold and warmed without a reset leaves the flat part of the
       tuning curve and can rail.
     - Serious
     - Open. The search is to keep whichever of the two bracketing codes
       counted nearer the target, and the band span is to be sized for the
       measured drift, or the monitor is to recalibrate on loss of lock.
     - A drift bench at fixed code over temperature and supply (pending).
