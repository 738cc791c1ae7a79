.. ----------------------------------------------------------------------------
.. crossings.rst    block benches at the crossings, written by tools/crossing_table.py
.. ----------------------------------------------------------------------------

=======================
grillquad crossing runs
=======================

1 Runs
======

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, by ``make crossings`` on the schematics. The
corners are defined in ``crossings/crossings.toml``. This file is written by
``tools/crossing_table.py`` from those runs, and each status below is the one
``signoff sim`` gave. A run that did not finish is listed as such.

.. list-table::
   :header-rows: 1
   :widths: 14 10 40 14 10 12

   * - Corner
     - Bench
     - Row
     - Limit
     - Figure
     - Status
   * - ff_hot_low
     - bias
     - 1 where the beta multiplier starts on a slow supply ramp (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ff_hot_low
     - bias
     - 1 where the bias restarts after en is dropped and raised again (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ff_hot_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - ff_hot_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - ff_hot_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.85
     - 3.2053 GHz
     - met on the schematic
   * - ff_hot_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - ff_hot_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - ff_hot_low
     - divider
     - highest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at most 1.95
     - 1.8101 V
     - met on the schematic
   * - ff_hot_low
     - divider
     - lowest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at least 0
     - -0.22806 V
     - missed on the schematic
   * - ff_hot_low
     - order
     - 1 where order_ok is low while an injected current holds the QVCO in the reversed order and high after the restart in the wanted order (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - ff_hot_low
     - order
     - 1 where a restart through en_vco from rest, after the injection is cut, reaches the wanted order, Q lagging I by 90 +- 20 degrees at the tanks (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - ff_hot_low
     - outbuf
     - highest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at most 1.95
     - 1.8058 V
     - met on the schematic
   * - ff_hot_low
     - outbuf
     - lowest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at least 0
     - -0.034042 V
     - missed on the schematic
   * - ff_hot_low
     - outbuf
     - 1 where clk_i and clk_q pass 10% and 90% of vdd into 20 fF in every input case, down to 0.2 V a side, at -40 °C (output buffer bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ff_hot_low
     - pump
     - deviation of Icp times R1 from its designed 1.612 V, which holds the loop bandwidth (detector and pump bench, schematic)
     - at least -8, at most 8
     - -3.9231 %
     - met on the schematic
   * - ff_hot_low
     - pump
     - UP less DN current over their mean at vout = 0.9 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 1.0431 %
     - met on the schematic
   * - ff_hot_low
     - pump
     - UP less DN current over their mean at vout = 0.5 V, the bottom of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 4.6702 %
     - met on the schematic
   * - ff_hot_low
     - pump
     - UP less DN current over their mean at vout = 1.3 V, the top of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - -2.1508 %
     - met on the schematic
   * - ff_hot_low
     - pump
     - deviation of Icp times R1 from its designed 1.612 V at 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -8, at most 8
     - -3.9231 %
     - met on the schematic
   * - ff_hot_low
     - pump
     - UP less DN current over their mean at vout = 0.9 V, 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 1.0431 %
     - met on the schematic
   * - ff_hot_low
     - pump
     - static phase offset of detector and pump with vout at 0.81 V, the lock point at tt, a share of the 50 ps settled phase error (detector and pump bench, schematic)
     - at least -40, at most 40
     - 15.774 ps
     - met on the schematic
   * - ff_hot_low
     - pump
     - static phase offset of detector and pump with vout at 0.6 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 15.283 ps
     - met on the schematic
   * - ff_hot_low
     - pump
     - static phase offset of detector and pump with vout at 1.1 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 13.534 ps
     - met on the schematic
   * - ff_passives_high
     - bias
     - 1 where the beta multiplier starts on a slow supply ramp (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ff_passives_high
     - bias
     - 1 where the bias restarts after en is dropped and raised again (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ff_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - ff_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - ff_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.85
     - 3.2053 GHz
     - met on the schematic
   * - ff_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - ff_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - ff_passives_high
     - divider
     - highest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at most 1.95
     - 2.0338 V
     - missed on the schematic
   * - ff_passives_high
     - divider
     - lowest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at least 0
     - -0.25494 V
     - missed on the schematic
   * - ff_passives_high
     - order
     - 1 where order_ok is low while an injected current holds the QVCO in the reversed order and high after the restart in the wanted order (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - ff_passives_high
     - order
     - 1 where a restart through en_vco from rest, after the injection is cut, reaches the wanted order, Q lagging I by 90 +- 20 degrees at the tanks (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - ff_passives_high
     - outbuf
     - highest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at most 1.95
     - 2.0021 V
     - missed on the schematic
   * - ff_passives_high
     - outbuf
     - lowest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at least 0
     - -0.042778 V
     - missed on the schematic
   * - ff_passives_high
     - outbuf
     - 1 where clk_i and clk_q pass 10% and 90% of vdd into 20 fF in every input case, down to 0.2 V a side, at -40 °C (output buffer bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ff_passives_high
     - pump
     - deviation of Icp times R1 from its designed 1.612 V, which holds the loop bandwidth (detector and pump bench, schematic)
     - at least -8, at most 8
     - -0.015349 %
     - met on the schematic
   * - ff_passives_high
     - pump
     - UP less DN current over their mean at vout = 0.9 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 2.9143 %
     - met on the schematic
   * - ff_passives_high
     - pump
     - UP less DN current over their mean at vout = 0.5 V, the bottom of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 4.2473 %
     - met on the schematic
   * - ff_passives_high
     - pump
     - UP less DN current over their mean at vout = 1.3 V, the top of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 1.7557 %
     - met on the schematic
   * - ff_passives_high
     - pump
     - deviation of Icp times R1 from its designed 1.612 V at 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -8, at most 8
     - -2.9734 %
     - met on the schematic
   * - ff_passives_high
     - pump
     - UP less DN current over their mean at vout = 0.9 V, 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 0.57993 %
     - met on the schematic
   * - ff_passives_high
     - pump
     - static phase offset of detector and pump with vout at 0.81 V, the lock point at tt, a share of the 50 ps settled phase error (detector and pump bench, schematic)
     - at least -40, at most 40
     - 19.218 ps
     - met on the schematic
   * - ff_passives_high
     - pump
     - static phase offset of detector and pump with vout at 0.6 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 18.044 ps
     - met on the schematic
   * - ff_passives_high
     - pump
     - static phase offset of detector and pump with vout at 1.1 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 18.027 ps
     - met on the schematic
   * - ss_cold
     - bias
     - 1 where the beta multiplier starts on a slow supply ramp (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ss_cold
     - bias
     - 1 where the bias restarts after en is dropped and raised again (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ss_cold
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - ss_cold
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - ss_cold
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.85
     - 3.2053 GHz
     - met on the schematic
   * - ss_cold
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - ss_cold
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - ss_cold
     - divider
     - highest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at most 1.95
     - 1.8686 V
     - met on the schematic
   * - ss_cold
     - divider
     - lowest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at least 0
     - -0.20958 V
     - missed on the schematic
   * - ss_cold
     - order
     - 1 where order_ok is low while an injected current holds the QVCO in the reversed order and high after the restart in the wanted order (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - ss_cold
     - order
     - 1 where a restart through en_vco from rest, after the injection is cut, reaches the wanted order, Q lagging I by 90 +- 20 degrees at the tanks (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - ss_cold
     - outbuf
     - highest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at most 1.95
     - 1.8706 V
     - met on the schematic
   * - ss_cold
     - outbuf
     - lowest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at least 0
     - -0.092788 V
     - missed on the schematic
   * - ss_cold
     - outbuf
     - 1 where clk_i and clk_q pass 10% and 90% of vdd into 20 fF in every input case, down to 0.2 V a side, at -40 °C (output buffer bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ss_cold
     - pump
     - deviation of Icp times R1 from its designed 1.612 V, which holds the loop bandwidth (detector and pump bench, schematic)
     - at least -8, at most 8
     - 4.2083 %
     - met on the schematic
   * - ss_cold
     - pump
     - UP less DN current over their mean at vout = 0.9 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 0.84347 %
     - met on the schematic
   * - ss_cold
     - pump
     - UP less DN current over their mean at vout = 0.5 V, the bottom of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 0.90829 %
     - met on the schematic
   * - ss_cold
     - pump
     - UP less DN current over their mean at vout = 1.3 V, the top of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 0.54662 %
     - met on the schematic
   * - ss_cold
     - pump
     - deviation of Icp times R1 from its designed 1.612 V at 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -8, at most 8
     - -0.91185 %
     - met on the schematic
   * - ss_cold
     - pump
     - UP less DN current over their mean at vout = 0.9 V, 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - -0.18245 %
     - met on the schematic
   * - ss_cold
     - pump
     - static phase offset of detector and pump with vout at 0.81 V, the lock point at tt, a share of the 50 ps settled phase error (detector and pump bench, schematic)
     - at least -40, at most 40
     - 2.8644 ps
     - met on the schematic
   * - ss_cold
     - pump
     - static phase offset of detector and pump with vout at 0.6 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 4.2289 ps
     - met on the schematic
   * - ss_cold
     - pump
     - static phase offset of detector and pump with vout at 1.1 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 10.103 ps
     - met on the schematic
   * - ss_passives_low
     - bias
     - 1 where the beta multiplier starts on a slow supply ramp (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ss_passives_low
     - bias
     - 1 where the bias restarts after en is dropped and raised again (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ss_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - ss_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - ss_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.85
     - 3.2053 GHz
     - met on the schematic
   * - ss_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.68
     - 2.8924 GHz
     - met on the schematic
   * - ss_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.54
     - 2.8924 GHz
     - met on the schematic
   * - ss_passives_low
     - divider
     - highest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at most 1.95
     - 1.847 V
     - met on the schematic
   * - ss_passives_low
     - divider
     - lowest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at least 0
     - -0.19548 V
     - missed on the schematic
   * - ss_passives_low
     - order
     - 1 where order_ok is low while an injected current holds the QVCO in the reversed order and high after the restart in the wanted order (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - ss_passives_low
     - order
     - 1 where a restart through en_vco from rest, after the injection is cut, reaches the wanted order, Q lagging I by 90 +- 20 degrees at the tanks (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - ss_passives_low
     - outbuf
     - highest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at most 1.95
     - 1.8295 V
     - met on the schematic
   * - ss_passives_low
     - outbuf
     - lowest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at least 0
     - -0.062511 V
     - missed on the schematic
   * - ss_passives_low
     - outbuf
     - 1 where clk_i and clk_q pass 10% and 90% of vdd into 20 fF in every input case, down to 0.2 V a side, at -40 °C (output buffer bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - ss_passives_low
     - pump
     - deviation of Icp times R1 from its designed 1.612 V, which holds the loop bandwidth (detector and pump bench, schematic)
     - at least -8, at most 8
     - -1.8008 %
     - met on the schematic
   * - ss_passives_low
     - pump
     - UP less DN current over their mean at vout = 0.9 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 0.10985 %
     - met on the schematic
   * - ss_passives_low
     - pump
     - UP less DN current over their mean at vout = 0.5 V, the bottom of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 3.7529 %
     - met on the schematic
   * - ss_passives_low
     - pump
     - UP less DN current over their mean at vout = 1.3 V, the top of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - -5.0831 %
     - met on the schematic
   * - ss_passives_low
     - pump
     - deviation of Icp times R1 from its designed 1.612 V at 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -8, at most 8
     - -1.8008 %
     - met on the schematic
   * - ss_passives_low
     - pump
     - UP less DN current over their mean at vout = 0.9 V, 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 0.10985 %
     - met on the schematic
   * - ss_passives_low
     - pump
     - static phase offset of detector and pump with vout at 0.81 V, the lock point at tt, a share of the 50 ps settled phase error (detector and pump bench, schematic)
     - at least -40, at most 40
     - 10.117 ps
     - met on the schematic
   * - ss_passives_low
     - pump
     - static phase offset of detector and pump with vout at 0.6 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 12.63 ps
     - met on the schematic
   * - ss_passives_low
     - pump
     - static phase offset of detector and pump with vout at 1.1 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 8.2322 ps
     - met on the schematic
   * - tt_passives_high
     - bias
     - 1 where the beta multiplier starts on a slow supply ramp (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_high
     - bias
     - 1 where the bias restarts after en is dropped and raised again (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.85
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_high
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_high
     - divider
     - highest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at most 1.95
     - 1.9483 V
     - met on the schematic
   * - tt_passives_high
     - divider
     - lowest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at least 0
     - -0.22514 V
     - missed on the schematic
   * - tt_passives_high
     - order
     - 1 where order_ok is low while an injected current holds the QVCO in the reversed order and high after the restart in the wanted order (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_high
     - order
     - 1 where a restart through en_vco from rest, after the injection is cut, reaches the wanted order, Q lagging I by 90 +- 20 degrees at the tanks (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_high
     - outbuf
     - highest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at most 1.95
     - 1.9176 V
     - met on the schematic
   * - tt_passives_high
     - outbuf
     - lowest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at least 0
     - -0.050966 V
     - missed on the schematic
   * - tt_passives_high
     - outbuf
     - 1 where clk_i and clk_q pass 10% and 90% of vdd into 20 fF in every input case, down to 0.2 V a side, at -40 °C (output buffer bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_high
     - pump
     - deviation of Icp times R1 from its designed 1.612 V, which holds the loop bandwidth (detector and pump bench, schematic)
     - at least -8, at most 8
     - 0.29148 %
     - met on the schematic
   * - tt_passives_high
     - pump
     - UP less DN current over their mean at vout = 0.9 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 1.1641 %
     - met on the schematic
   * - tt_passives_high
     - pump
     - UP less DN current over their mean at vout = 0.5 V, the bottom of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 1.1499 %
     - met on the schematic
   * - tt_passives_high
     - pump
     - UP less DN current over their mean at vout = 1.3 V, the top of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 1.7801 %
     - met on the schematic
   * - tt_passives_high
     - pump
     - deviation of Icp times R1 from its designed 1.612 V at 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -8, at most 8
     - -2.7648 %
     - met on the schematic
   * - tt_passives_high
     - pump
     - UP less DN current over their mean at vout = 0.9 V, 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 0.13957 %
     - met on the schematic
   * - tt_passives_high
     - pump
     - static phase offset of detector and pump with vout at 0.81 V, the lock point at tt, a share of the 50 ps settled phase error (detector and pump bench, schematic)
     - at least -40, at most 40
     - 12.114 ps
     - met on the schematic
   * - tt_passives_high
     - pump
     - static phase offset of detector and pump with vout at 0.6 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 12.018 ps
     - met on the schematic
   * - tt_passives_high
     - pump
     - static phase offset of detector and pump with vout at 1.1 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 11.347 ps
     - met on the schematic
   * - tt_passives_low
     - bias
     - 1 where the beta multiplier starts on a slow supply ramp (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_low
     - bias
     - 1 where the bias restarts after en is dropped and raised again (bias bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts (divider bench, schematic)
     - at least 2.85
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.68
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_low
     - divider
     - highest first-TSPC rate with exact /32 and /64 counts at -40 °C (divider bench, schematic)
     - at least 2.54
     - 3.2053 GHz
     - met on the schematic
   * - tt_passives_low
     - divider
     - highest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at most 1.95
     - 1.9483 V
     - met on the schematic
   * - tt_passives_low
     - divider
     - lowest voltage on any node of the divider's devices over three fb periods at 4.8 GHz after release (divider bench, schematic)
     - at least 0
     - -0.22105 V
     - missed on the schematic
   * - tt_passives_low
     - order
     - 1 where order_ok is low while an injected current holds the QVCO in the reversed order and high after the restart in the wanted order (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_low
     - order
     - 1 where a restart through en_vco from rest, after the injection is cut, reaches the wanted order, Q lagging I by 90 +- 20 degrees at the tanks (order bench, extracted gain cell and bank)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_low
     - outbuf
     - highest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at most 1.95
     - 1.9248 V
     - met on the schematic
   * - tt_passives_low
     - outbuf
     - lowest voltage on any node of both output buffers' devices over the last five cycles of every input case (output buffer bench, schematic)
     - at least 0
     - -0.060557 V
     - missed on the schematic
   * - tt_passives_low
     - outbuf
     - 1 where clk_i and clk_q pass 10% and 90% of vdd into 20 fF in every input case, down to 0.2 V a side, at -40 °C (output buffer bench, schematic)
     - at least 1
     - 1
     - met on the schematic
   * - tt_passives_low
     - pump
     - deviation of Icp times R1 from its designed 1.612 V, which holds the loop bandwidth (detector and pump bench, schematic)
     - at least -8, at most 8
     - -0.23691 %
     - met on the schematic
   * - tt_passives_low
     - pump
     - UP less DN current over their mean at vout = 0.9 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 1.695 %
     - met on the schematic
   * - tt_passives_low
     - pump
     - UP less DN current over their mean at vout = 0.5 V, the bottom of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 3.3592 %
     - met on the schematic
   * - tt_passives_low
     - pump
     - UP less DN current over their mean at vout = 1.3 V, the top of the used range (detector and pump bench, schematic)
     - at least -10, at most 10
     - 0.97113 %
     - met on the schematic
   * - tt_passives_low
     - pump
     - deviation of Icp times R1 from its designed 1.612 V at 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -8, at most 8
     - -3.611 %
     - met on the schematic
   * - tt_passives_low
     - pump
     - UP less DN current over their mean at vout = 0.9 V, 105 °C and 1.71 V (detector and pump bench, schematic)
     - at least -10, at most 10
     - 0.7296 %
     - met on the schematic
   * - tt_passives_low
     - pump
     - static phase offset of detector and pump with vout at 0.81 V, the lock point at tt, a share of the 50 ps settled phase error (detector and pump bench, schematic)
     - at least -40, at most 40
     - 11.493 ps
     - met on the schematic
   * - tt_passives_low
     - pump
     - static phase offset of detector and pump with vout at 0.6 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 12.113 ps
     - met on the schematic
   * - tt_passives_low
     - pump
     - static phase offset of detector and pump with vout at 1.1 V (detector and pump bench, schematic)
     - at least -40, at most 40
     - 11.905 ps
     - met on the schematic
