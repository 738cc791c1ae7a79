* ----------------------------------------------------------------------------
* qvco.spice    two-core LC quadrature VCO
* ----------------------------------------------------------------------------

* Q lags I by 90 degrees. A coupling gate drives the drain of its own name
* with inverting gain, so the I core takes q_p and q_n in order, and the Q
* core takes i_n and i_p, which is I inverted.

.subckt qvco vdd vss vctrl b4 b3 b2 b1 b0 ibias en park vref i_p i_n q_p q_n

* I core
XgainI  vdd vss i_p i_n q_p q_n ibias        gm_cell
XbankI  i_p i_n b4 b3 b2 b1 b0 vss           cap_bank
XvarI   i_p i_n vctrl tap3 tap2 tap1 tap0 vss  varactor
XcoilI  i_p i_n ct_i vss                     coil

* Q core
XgainQ  vdd vss q_p q_n i_n i_p ibias        gm_cell
XbankQ  q_p q_n b4 b3 b2 b1 b0 vss           cap_bank
XvarQ   q_p q_n vctrl tap3 tap2 tap1 tap0 vss  varactor
XcoilQ  q_p q_n ct_q vss                     coil

* varactor taps
* One network serves both cores, since a tap offset between them moves
* quadrature by about 0.01 degrees a millivolt.
Xtaps   vdd vss en tap3 tap2 tap1 tap0 park vref  tune_bias

* start-up kick
* The coupling also holds the reversed order, so each turn-on pulls a step of
* current from i_p and, a quarter period later, pushes one into q_n, which
* starts the tanks with Q already behind I.
Xkick   vdd vss ibias i_p i_n q_p q_n        start_kick

.ends qvco
