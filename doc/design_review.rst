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
     - Rows bandwidth_low and bandwidth_high over every band that locks at
       4.8 GHz inside the used control range, where Kvco holds ±10% (model,
       blocks bench). Met at tt, ss and ff, 2.36 to 3.06 MHz. A manual band
       must lock inside that range (README section 2.1).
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
       bandwidth_low, bandwidth_high and phase_margin (model, blocks bench,
       pending at ss and ff).
   * - R4
     - A 256-cycle search window with a one-count dead band ended up to 71 MHz
       from 4.8 GHz at ss, beyond the 62.5 MHz reach of the varactor.
     - Serious
     - The search window is 512 reference cycles and counts both tap edges,
       512 counts at the target, so one count is 9.4 MHz and the nearer of
       the two bracketing codes lands within D/2 + e, 22.3 and 26.8 MHz in
       the model's drift case at tt and ss.
     - Row lock_time at every corner (blocks bench) and the logic bench's
       case with a one-count error at each search step, which lands within
       reach.
   * - R5
     - A loop railed 10 MHz short reads 1,021.9 counts a window, inside ±3,
       while the detector slips cycles.
     - Serious
     - Locked needs a window within ±1 of 1,024 and then a running difference
       within ±3. Four windows without lock set cal_fail.
     - Logic bench case with a 0.2% offset, which never reads locked and ends
       in cal_fail, and row monitor_quiet.
   * - R6
     - A missing reference stops clk, so the monitor freezes with locked set.
     - Serious
     - A toggle flop on clk is watched from the tap domain, and 15 tap cycles
       without a change clear locked and set lol.
     - Logic bench cases that stop the reference in lock and during the
       search. Locked clears 0.22 µs after the reference stops.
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
schematic at the shortest bench that shows it, and each held at the time.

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
     - Two CML flip-flops give the order, the sequencer restarts the
       oscillator until it reads the wanted order, and a start-up kick makes
       the wanted order the one reached from rest.
     - Bench ``order``, rows order_detect and order_start at every corner,
       and the logic bench's reversed-start cases. At ss and -40 °C the
       detector does not work (crossing run, pending).
   * - R10
     - No row observed clk_i and clk_q, so dead or skewed output buffers would
       pass while the loop, taken ahead of the buffers, still locked. At ss a
       0.2 V input does not toggle the buffer chain, and 1 ps of buffer
       mismatch is 1.7° at 4.8 GHz.
     - Serious
     - The loop bench's transistor run checks that both outputs pass 10% and
       90% of vdd into 20 fF, and measures the lag of clk_q behind clk_i at
       the buffer outputs. The qvco_mm bench drives both loaded buffers from
       the QVCO under mismatch and prints their skew apart from the tanks'
       error, and a third buffer fed with half the tank's swing checks the
       gain margin.
     - Rows clock_levels and clock_quadrature at every corner (schematic, no
       mismatch). Row quadrature on the qvco_mm bench, 10 samples a corner
       (pending).
   * - R11
     - At a fixed code and vctrl the oscillator drifts from 4.840 GHz at
       -40 °C to 4.782 GHz at 105 °C, 58 MHz, and by 21 MHz from 1.71 to
       1.89 V. A band chosen cold has about 11.5 MHz of room, so a loop
       started cold and warmed without a reset leaves the flat part of the
       tuning curve and can rail.
     - Serious
     - The search keeps whichever bracketing code counted nearer the target,
       the varactor bias tracks temperature and not vdd, and the monitor
       recalibrates on loss of lock as a fallback.
     - Bench ``drift``, row drift_margin at every corner, met at tt, ss and
       ff with the wanted-order start (7.0, 9.4 and 1.1 MHz).

3 Review of the first loop
==========================

The first loop was read as netlists, benches and waveforms, run once in CI
from a clean clone, and measured on its own QVCO bench. Each case below was
shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R12
     - At W2/W1 = tan Δφ = 0.126 six mismatch samples of the QVCO at tt gave
       a quadrature lag of 86.9° to 91.5°, σ = 2.2°. Adding 0.5% to one
       tank's capacitance moved it 3.6°.
     - Serious
     - Closed. Gain cell revision 5 couples at W2/W1 = 0.35 and lags the nfet
       gates through res_xhigh_po with MIMs across, while the pfet gates take
       the tank directly. Its current phase reads -0.41, -1.85 and +1.49° on
       its extraction at each corner's own swing. On ten samples a corner with
       both cells extracted the quadrature error reads -1.64 to +1.72° at tt,
       -1.27 to +2.49° at ss and -0.95 to +0.85° at ff, and on 30 samples no
       sample leaves ±2.5° (design notes 1.10 and 1.17, make quadrature on
       commit 4d00957).
     - Row quadrature on 10 samples a corner, and the gain cell's current_phase
       row on its extraction.
   * - R13
     - The leaf schematics were written by a program from tables, so a
       clean build regenerated them and the tables were the real source.
     - Serious
     - The writer and the tables are removed. Each leaf is an xschem
       schematic drawn as a circuit with its reasons beside the devices.
     - No writer or table in the tree. The TSPC fault patches the schematic.
   * - R14
     - The settling run at tt ended at -24 ps where the pump bench gives
       10.9 ps at the same vctrl, and its error still moved from -50 to
       -24 ps between 0.3 and 1 µs.
     - Moderate
     - The step's own tail, about 0.5 µs with the slow pole beside the
       filter zero, and 0.9 fC a cycle of false pump charge from the default
       trtol. The settling run now takes its settled figures from 225
       cycles started in lock with trtol = 1, after 50 cycles of the step
       for the correction, and prints the change of the last ten cycles
       against the ten before. It reads -10.95 ps at tt, against the pump
       bench's 10.87 ps of offset counted the other way.
     - Rows lock_typical, lock_corners and lock_hold.
   * - R15
     - The varactor bias taps were 0.72 and 0.39 of vdd, so supply pushing
       was about 117 MHz/V.
     - Moderate
     - The taps come from a PMOS LVT diode over two PNPs fed by a mirrored
       reference, so they fall with temperature and barely follow vdd. The
       drift between the four ends is 10.7, 9.2 and 20.2 MHz at tt, ss and
       ff, of which 8.0, 7.2 and 8.7 MHz come from the supply (drift bench,
       wanted-order start).
     - Bench ``drift``, row drift_margin at every corner.
   * - R16
     - At ss a 0.2 V input did not toggle the output buffer, while the QVCO
       gives about 0.48 V a side at tt.
     - Moderate
     - The buffer is now resistor-loaded AC-coupled gain stages into a
       self-biased limiting stage (R23), and toggles at ss and -40 °C with
       0.2 V a side. In the qvco_mm bench a buffer fed with half the tank's
       swing toggled in every sample at tt, ss and ff (CI run).
     - Rows clock_levels at every corner and outbuf_cold_levels at -40 °C,
       and the qvco_mm bench's half_swing_ok.
   * - R17
     - The loop bench's preset codes and control voltages were constants
       read by hand from the QVCO bench.
     - Moderate
     - The fit run derives the lock voltage, and a lock voltage more than
       0.1 V from the preset or outside 0.5 to 1.3 V fails the bench.
     - Bench ``loop`` and its preset test in ``tests/test_loop.py``.

4 Review of the change
======================

The changes of section 3 went to one more reviewer with the specification
and the plan, who worked the cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R18
     - At m = 0.4 the QVCO's share scaled from 2.2° is 0.69°, and buffers
       matched to 0.3 ps σ add 0.52°, 0.87° in all. Thirty fixed samples
       would fail about 17% of the time.
     - Serious
     - Closed for the row. With revision 5 the 30-sample runs give a tank error
       of σ 0.74, 0.97 and 0.50° and a buffer skew of σ 0.38, 0.39 and 0.29 ps
       at tt, ss and ff, and no sample misses 2.5°. The stretch row
       quadrature_3sigma reads 3.43° at ss, because the tanks stay above the
       0.5° share of the plan (design notes 1.15 and 1.17).
     - Bench qvco_mm, errors at the tanks and at the buffers apart, and make
       quadrature.
   * - R19
     - A single order flip-flop clocked by Q and sampling I loaded I with
       about 4 fF more than Q, some 0.6° of systematic error.
     - Serious
     - The order detector is two CML flip-flops of the divider's latch, Q
       sampling I and I sampling Q inverted, beside the Q-side dummy
       divider, so I and Q each carry one clock and one data load. The
       nominal quadrature error at the buffer outputs in the loop bench is
       -0.16°, -0.14° and -0.15° at tt, ss and ff (CI run), and in the
       qvco_mm bench's nominal run -0.18° at ss, under 0.3°.
     - Bench ``order``, rows order_detect and order_start at every corner.
   * - R20
     - Calibrated at -40 °C and landed 34.8 MHz off, the loop at 105 °C
       needs 92.8 MHz of reach, 30 MHz past the range where Kvco holds
       ±10%.
     - Serious
     - Closed for the model, open for the margin. The varactor bias tracks
       temperature, and the drift bench reports the margin left after the
       35 MHz landing and the worst drift, 5.6, 9.4 and 0.08 MHz at tt, ss
       and ff with the extracted cells (CI run). The
       blocks bench measures the drift of the loaded oscillator path with its
       own bias at the locking code and search voltage, and the model,
       calibrated at -40 °C with the worst landing and ramped to 105 °C and
       back, holds lock at tt, ss and ff now that the search counts both
       tap edges and lands within 26.8 MHz at ss, with vctrl up to 1.231 V
       at tt and 1.210 V at ss (blocks bench, run before the CI run of this
       change).
     - Bench ``drift`` (row drift_margin) and bench ``blocks`` (row
       drift_hold).
   * - R21
     - A reference-loss toggle on every clk edge, sampled on tap at a fixed
       phase in lock, can read one edge and miss the other and set lol.
     - Moderate
     - The flop changes state every fourth clk edge.
     - Logic bench case sweeping the tap phase over one clk period.
   * - R22
     - The drift bench covered one diagonal of temperature and supply, where
       the other reads 79 MHz against 37 MHz.
     - Moderate
     - The drift bench runs all four ends and reports the worst pair.
     - Bench ``drift``.

5 Review of the logic, model, corners and first drawn cells
===========================================================

The landed tree was run once in CI from a clean clone and its netlists,
benches, notes and pending list were read. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R23
     - The output buffers' skew took the whole quadrature budget, 0.57 to
       1.16 ps σ on ten samples a corner, and the outputs missed ±2.5° at
       tt and ss.
     - Serious
     - The buffer is now two resistor-loaded, AC-coupled NMOS gain stages, a
       self-biased limiting inverter and one driver, each gate held at its own
       stage's level so that a threshold mismatch moves only the bias. On the
       buffer pair bench the skew is 0.33 and 0.31 ps σ on rising and falling
       edges at tt (30 samples), 0.45 and 0.36 ps at ss and 0.27 and 0.26 ps at
       ff (10 samples), at 6.10 mA for both buffers at tt, against the 0.3 ps
       aim (design notes 1.2). In qvco_mm on 30 samples the skew is 0.38, 0.39
       and 0.29 ps σ, and the quadrature row is met. Open against the 0.3 ps
       aim at tt and ss.
     - Bench ``outbuf_pair`` (no row) and bench ``qvco_mm``, which prints
       the skew apart.
   * - R24
     - The lagged gain cell swung 0.58 V at ss and started slowly.
     - Serious
     - Closed. Revision 5 swings 1.14, 0.95 and 1.23 V differential at tt, ss
       and ff and 1.13 V at ss and -40 °C, and starts there, at 2.91 mA a core
       at tt. It is in the product, and the blocks, drift, order, loop and
       qvco_mm benches meet their rows at every corner on both extractions
       (design notes 1.10 and 1.17).
     - Benches ``blocks``, ``drift``, ``order`` and ``qvco_mm`` on the
       extracted cells at every corner.
   * - R25
     - The extracted cells stopped the drift bench and qvco_mm at ss.
     - Serious
     - Closed by R36. Every bench runs both extractions at every corner,
       and the CI run met every row at ss that it met before.
     - CI on the extracted cells.
   * - R26
     - The divider gives no feedback edge at ss and -40 °C.
     - Serious
     - Closed. The prescaler's converter takes slave_n through 50 fF into an
       inverter held at its own trip point, so no thresholds stack, and the
       latches' cross pairs are 3 um. The divider reaches the top of its sweep,
       3.2053 GHz, at -40 °C at tt and ss in CI and at every crossing but ss
       with the passives low at -40 °C, 2.892 GHz (design notes 1.5,
       doc/crossings.rst).
     - Rows divider_cold_tt and divider_cold_ss at -40 °C, and the crossing
       record.
   * - R27
     - At ss and -40 °C a 0.2 V input did not toggle the output buffer.
     - Moderate
     - The new buffer toggles at -40 °C at tt and ss with 0.2 V a side, in
       every input case of its bench.
     - Row outbuf_cold_levels, at -40 °C at tt and ss.
   * - R28
     - The model calibrated at -40 °C rails when warmed at ss.
     - Serious
     - Closed. The varactor is four staggered groups on a tune_bias leaf whose
       taps fall with temperature, and hold parks vctrl at a park tap held
       against temperature. drift_margin reads +12.8, +13.4 and +14.1 MHz at
       tt, ss and ff on the drift bench, and the model calibrated at -40 °C
       holds lock to 105 °C at every corner (design notes 1.16 and 1.17).
     - Rows drift_margin and drift_hold.
   * - R29
     - Icp·R1 falls 9.8% at ff, 105 °C and 1.71 V.
     - Minor
     - Closed. The pump sets Icp from the leaf's vref across five filter-type
       resistor units, so Icp·R1 tracks the filter. Icp·R1 reads -3.16% at tt
       and -3.92% at ff at 105 °C and 1.71 V, and the match holds within 2.9%
       at both ends of the used range there (design notes 1.3).
     - Rows pump_icp_r1_hot_low and pump_mismatch_hot_low at 105 °C and 1.71 V,
       and the crossing record.
   * - R30
     - The locked flag comes about 13 µs after lock.
     - Minor
     - The blocks bench prints the model's time from reset to the locked
       flag, 33.3 µs at tt and ss against lock at 21.3 and 21.0 µs, with no
       limit. The datasheet is to give both times.
     - Datasheet.
   * - R31
     - CI was near its time limit.
     - Moderate
     - See R34.
     - Wall time of ``.ci/run``.

6 Review of the change
======================

The changes of section 5 went to one more reviewer with the specification
and the plan. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R32
     - The wider tuning range was sized at a Kvco that the loop no longer
       has.
     - Serious
     - Closed. The four groups give a Kvco of about 250 MHz/V, and the pump's
       reference spans five units in place of four, so Icp falls to 0.8 of its
       old value and the bandwidth stays at 2.56 to 3.01 MHz at tt, 2.68 to
       3.06 MHz at ss and 2.36 to 2.98 MHz at ff (blocks bench, design notes
       1.17).
     - Rows drift_margin, drift_hold and the bandwidth rows.
   * - R33
     - The lag was set by atan(W2/W1), which is not the on-resonance
       condition.
     - Serious
     - Closed. The gain cell bench drives the cell at the QVCO's own swing at
       each corner, from the qvco bench. Revision 5, in the product, reads
       -0.41, -1.85 and +1.49° there on its extraction, and
       signoff/gm_cell.toml passes.
     - Row current_phase of ``signoff/gm_cell.toml``.
   * - R34
     - CI was given 75 minutes where the specification aims at 30.
     - Serious
     - The loop bench runs its settling, transistor and block runs side by
       side after its fit, the QVCO part its ratio deck beside the ISF and
       noise decks, and CI runs the drawn cells' configurations beside the
       synthesizer's. qvco_mm starts only its nominal run from the reversed
       order. The whole CI run took 20.9 minutes on 8 cores, for about
       130 CPU minutes of benches, and 28.8 minutes with two more
       simulations running beside it.
     - Wall time printed by ``.ci/run``.

7 Measured after the review
===========================

The findings below were measured on the tree after the review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R35
     - Thirty samples put the lagged tanks at σ 0.49°, not 0.31°.
     - Serious
     - Open. The devices that carry the tanks' error are studied by sensitivity
       in design notes 1.15. With revision 5 the tanks spread σ 0.74, 0.97 and
       0.50° on 30 samples at tt, ss and ff, against the 0.5° share of the
       plan, while the quadrature row is met (design notes 1.17).
     - Bench ``qvco_mm`` and ``make quadrature``.
   * - R36
     - An initial condition on the I tank alone gave the Q tank a spurious
       operating point at ss, with the bank's plates at 13 and 178 V.
     - Serious
     - Every deck that starts the QVCO adds a nodeset on the Q tank beside
       the I tank's initial condition, so the Q tank settles at its own
       common mode. Where the old start was sane the operating point is
       unchanged. The time step too small in qvco_mm at ss had the same
       cause and is gone.
     - Benches ``blocks``, ``drift``, ``loop``, ``order`` and ``qvco_mm`` at
       ss in CI.
   * - R37
     - A chain of minimum-length inverters cannot reach the buffer budget
       within the power.
     - Serious
     - The buffers changed topology (R23).
     - Bench ``outbuf_pair``, 30 samples at tt.
