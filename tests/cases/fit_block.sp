* fit_block: a cubic stage of known a1, a3, b3 and pole for the model fit tests

* ==============================================================================
* fit_block.sp  known block: y = H(s) (a1 x + a3 x^3 + b3/w3 d(x^3)/dt)
* ==============================================================================
* a1 = -4, a3 = 40 and b3 = -25 per V^2 (b3 in quadrature at 2.4 GHz),
* pole at 3 GHz (1 k with 53.0516 fF)
.param a1=-4 a3=40 b3=-25 w3=15.0796447372e9
VS      src   0     dc 0 ac 1 sin(0 AMPLITUDE 2.4e9)
RS      src   in    50
BCUBE   core  0     v = a1*v(in) + a3*v(in)*v(in)*v(in) + b3/w3*ddt(v(in)*v(in)*v(in))
RP      core  out   1k
CP      out   0     53.0516f
.control
set wr_vecnames
set wr_singlescale
ANALYSIS
.endc
.end
