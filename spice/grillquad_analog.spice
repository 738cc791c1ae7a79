* ----------------------------------------------------------------------------
* grillquad_analog.spice    analog top of the synthesizer
* ----------------------------------------------------------------------------

.subckt grillquad_analog vdd vss ref clk_i clk_q clk75 tap75
+ band4 band3 band2 band1 band0 trim1 trim0 en_bias en_vco en_div hold order_ok

* bias
xbias   vdd vss en_bias en_vco en_div ivco icml irep ibuf  bias

* oscillator, divider and buffers
xpath   vdd vss vctrl band4 band3 band2 band1 band0 ivco icml ibuf en_bias
+       en_div park vref fb tap75 clk_i clk_q order_ok  oscillator_path

* detector, pump and filter
xpfd    vdd vss ref fb up upb dn dnb  pfd
xcp     vdd vss up upb dn dnb irep trim1 trim0 hold park vref vcp  cp
xlf     vdd vss vcp vctrl  loop_filter

* logic clock
xclk75  vdd vss ref vdd clk75 clk75b  tspc_div2

.ends grillquad_analog
