bias_ideal.sp
* ----------------------------------------------------------------------------
* bias_ideal.sp    ideal bias block with known currents for its deck
* ----------------------------------------------------------------------------

* The measurement part of benches/bias.sp is appended to this deck. The bias
* cell is replaced by current sources that follow the bias deck's timing, so
* every window of the deck has its own known value.

.param vdd = 1.8

* supply ramp then steady state
vsupply  vdd  0  pwl(0 0 10u {vdd})
vground  vss  0  0

xbias vdd vss en en_vco en_div ivco icml irep ibuf bias
ren    en      vss  1meg
rvco   en_vco  vss  1meg
rdiv   en_div  vss  1meg

* ammeters into resistive consumers
vmvco  ivco  ivco_load  0
vmcml  icml  icml_load  0
vmrep  irep  irep_load  0
vmbuf  ibuf  ibuf_load  0
rdvco  ivco_load  vss  1k
rdcml  icml_load  vss  1k
rdrep  irep_load  vss  1k
rdbuf  ibuf_load  vss  1k

* Each output is on from 5 us, leaks a little while its gate is low (vco
* 20 to 24 us, divider 25 to 29 us) and while the block is off (30 to
* 35 us), and comes back by 36 us. The core draws 25 uA from vdd to vss, and
* the start-up node kick has fallen to 20 mV by 12 us.
.subckt bias vdd vss en en_vco en_div ivco icml irep ibuf
icore  vdd  vss   pwl(0 0 5u 0 5.1u 25u  30u 25u  30.1u 0.01u 35u 0.01u 35.1u 25u)
iivco  vdd  ivco  pwl(0 0 5u 0 5.1u 100u 20u 100u 20.1u 0.3u  24u 0.3u  24.1u 100u
+                     30u 100u 30.1u 0.05u 35u 0.05u 35.1u 100u)
iicml  vdd  icml  pwl(0 0 5u 0 5.1u 90u  25u 90u  25.1u 0.2u  29u 0.2u  29.1u 90u
+                     30u 90u  30.1u 0.04u 35u 0.04u 35.1u 90u)
iirep  vdd  irep  pwl(0 0 5u 0 5.1u 50u  30u 50u  30.1u 0.03u 35u 0.03u 35.1u 50u)
iibuf  vdd  ibuf  pwl(0 0 5u 0 5.1u 80u  30u 80u  30.1u 0.02u 35u 0.02u 35.1u 80u)
vkick  kick vss   pwl(0 0 5u 1.8 12u 0.02)
.ends
