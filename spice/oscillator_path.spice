* ----------------------------------------------------------------------------
* oscillator_path.spice    oscillator, divider and output buffers
* ----------------------------------------------------------------------------

.subckt oscillator_path vdd vss vctrl band4 band3 band2 band1 band0
+ ivco icml ibuf en_bias en_div park vref fb tap75 clk_i clk_q order_ok

* oscillator
xvco    vdd vss vctrl band4 band3 band2 band1 band0 ivco en_bias park vref
+       i_p i_n q_p q_n  qvco

* feedback divider and its dummy on Q
* The dummy cml_div2 and the reset-held TSPC behind it give Q the load that the
* divider puts on I, because any load on I that Q lacks skews quadrature.
xdiv    vdd vss i_p i_n icml en_div fb tap75  divider
xdummy  vdd vss q_p q_n icml en_div dummy_out  cml_div2
xdumtsp vdd vss dummy_out vss dummy_q dummy_qb  tspc_div2

* order detector
* It has no bias diode of its own and takes the gate voltage of the two
* divider diodes, so icml still splits evenly between the divider and its dummy.
xorder  vdd vss i_p i_n q_p q_n icml en_div order_ok  order_det

* output buffers
xbufi   vdd vss i_p i_n ibuf clk_i  outbuf
xbufq   vdd vss q_p q_n ibuf clk_q  outbuf

.ends oscillator_path
