grillquad settling run with behavioural oscillator and divider
* ----------------------------------------------------------------------------
* closing.sp    loop settling, behavioural oscillator and divider
* ----------------------------------------------------------------------------

* oscillator fit at tt (the loop bench refits at each corner)
.param fcentre = 4.8e9
.param kvco    = 182e6
.param vcentre = 0.81
.param cload   = 0.89p
.param ratio   = 32

* stimulus timing (each stop time in .control is first + cycles × period,
* with 50 cycles after the phase step and 225 in lock)
.param period  = {1/150e6}
.param first   = 6n
.param step    = 0.5n
.param edge    = 100p
.param cycles  = 225

* supplies
vsupply vdd   0 {vdd}
vbench  vbnch 0 {vdd}

* reference through a source impedance and a kit driver
vrefsrc refsrc 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
rrefsrc refsrc refin 50
xrefdrv refin 0 0 vbnch vbnch ref sky130_fd_sc_hd__buf_2

* static controls
vtrim1 trim1 0 0
vtrim0 trim0 0 {vdd}
vhold  hold  0 0
ven    en    0 {vdd}

* pump reference and park tap
xtaps  vdd 0 vdd tap3 tap2 tap1 tap0 park vref tune_bias
* The tune_bias leaf takes nodesets at its -40 C operating point on its
* bandgap core, amplifier, start-up and tap string. From a guess at 25 C
* values its PNPs carry too little current at -40 C, Newton's steps fail, and
* the gmin stepping after them can settle with the bandgap hundreds of volts
* below ground, where the kit's xhigh_po resistors read negative.
.nodeset v(xtaps.pg)={vdd - 0.70} v(xtaps.d1)={vdd - 0.83}
.nodeset v(xtaps.nbias)=0.78 v(xtaps.tail)=0.23 v(xtaps.s)=0.01
.nodeset v(xtaps.na)=0.815 v(xtaps.nb)=0.817 v(xtaps.ne)=0.772
.nodeset v(xtaps.vrefu)=0.45 v(xtaps.pz)=0.79
.nodeset v(xtaps.s0)=0.82 v(xtaps.sp)=0.93 v(xtaps.s1)=1.05
.nodeset v(xtaps.sm)=1.16 v(xtaps.s2)=1.27 v(xtaps.sn)=1.38
.nodeset v(xtaps.top)=1.50

* bias, detector, pump and filter on transistors
xbias vdd 0 en en en ivco icml irep ibuf bias
xpfd  vdd 0 ref fb up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb irep trim1 trim0 hold park vref vcp cp
xlf   vdd 0 vcp vctrl loop_filter


* bias loads
xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* behavioural oscillator and divider
* The feedback phase is integrated in cycles on a 1 F capacitor and started so
* that the first feedback edge trails the first reference edge by the step,
* which needs the first reference edge within one period of the start. The
* varactors' load on vctrl is the fitted capacitance cload. The feedback edge
* goes through the same kit driver as the reference, because a slow edge into
* the detector's flop reads as about 19 ps of static offset.
cvctrl vctrl 0 {cload}
bphase 0 phase i = {fcentre/ratio} + {kvco/ratio}*(v(vctrl)-{vcentre})
cphase phase 0 1
bfb    fbraw 0 v = {vdd}/2*(1+tanh(20*sin(2*pi*v(phase))))
rfb    fbraw fbin 50
xfbdrv fbin 0 0 vbnch vbnch fb sky130_fd_sc_hd__buf_2

.ic v(phase)={1-(first+step)*fcentre/ratio} v(vctrl)={vcentre} v(vcp)={vcentre} v(xlf.zero)={vcentre} v(xpfd.clearb)=0

* The pump's net charge a cycle needs trtol=1 at this 20 ps step. At the
* default it came out 0.9 fC high near lock, which moved the locked error by
* about 4 ps, and with trtol=1 it is within 0.03 fC of a 2 ps step.
.options method=trap trtol=1

* The settled error comes from a second run started in lock, because a
* phase step leaves a tail that decays with the slow closed-loop pole at the
* filter zero, about 0.5 us at tt, still 8 ps of a 0.5 ns step after 1 us.
* The run in lock takes 1.5 us, because at 1 us the settled error of ff
* still moved by 0.30 ps between the last two ten-cycle means.
.control
set num_threads=1
set filetype=binary

* phase step, for the correction
tran 20p 339.4n 0 20p
write closing_step.raw v(ref) v(fb) v(vctrl)

* started in lock, for the settled error
alterparam step = 0
reset
tran 20p 1.506u 0 20p
write closing.raw v(ref) v(fb) v(vctrl) i(vsupply)
.endc
.end
