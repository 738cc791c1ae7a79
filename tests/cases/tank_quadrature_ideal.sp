* tank_quadrature bench case with two ideal tanks
* ----------------------------------------------------------------------------
* tank_quadrature_ideal.sp    known lag of Q behind I for tank_quadrature.sp
* ----------------------------------------------------------------------------

* The test appends the .control section of benches/tank_quadrature.sp, and
* sets the case parameters below by replacing their lines.

* tanks
.param f       = 4.8e9
.param lag     = 91.2
.param swing   = 0.5
.param swing_q = 0.5
.param mid     = 1.0

* I tank
vip  i_p  0  sin({mid} {swing/2} {f} 0 0 0)
vin  i_n  0  sin({mid} {-swing/2} {f} 0 0 0)

* Q tank, lag degrees behind I
vqp  q_p  0  sin({mid} {swing_q/2} {f} 0 0 {-lag})
vqn  q_n  0  sin({mid} {-swing_q/2} {f} 0 0 {-lag})
