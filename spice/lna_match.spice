* ==============================================================================
* lna_match.spice  off-core input match, two inductors with Q of 10
* ==============================================================================

.subckt lna_match RFIN RFG VSS l1_scale=1 l2_scale=1 q_inductor=10

* The parameters move the bought inductors for make inductors (factors on L1
* and L2, and their Q at 2.4 GHz). Their defaults are the nominal design.

* ------------------------------------------------------------------------------
* Series branch to the gate
* ------------------------------------------------------------------------------
* RFG carries the gate bias of cell 1, so no DC path may reach it.
* 24.6 pF DC block
XC1     RFIN  N4                cap_cmim w=128.0u l=128.0u
* 1.35 nH, with 2.04 ohm for Q = 10 at 2.4 GHz (15.08e9 is 2 pi 2.4 GHz). It
* resonates with the input of cell 1, about 1 pF with its Miller part, near
* 4.5 GHz and holds the gate voltage up at the top of the band.
L2      N4    N5    {1.35n*l2_scale}
RL2     N5    RFG   {15.0796447e9*1.35n*l2_scale/q_inductor}

* ------------------------------------------------------------------------------
* Shunt branch at the gate
* ------------------------------------------------------------------------------
* R1 gives the input its real part where L1 is low, in the lower half of the
* band, and L1 lifts it off the gate towards 5 GHz, where cell 1's own input
* conductance takes over. The five values come from doc/match_fit.py, which
* fits them to the RC extraction of the core at the four corners, with the
* noise figure held (doc/match_fit.md).
* 11.4 pF, with L1 a series resonance near 0.6 GHz
XC2     RFG   N1                cap_cmim w=87.1u l=87.1u
* 6.25 nH, with 9.42 ohm for Q = 10
L1      N1    N2    {6.25n*l1_scale}
RL1     N2    N3    {15.0796447e9*6.25n*l1_scale/q_inductor}
* 75.8 ohm
XR1     N3    VSS   VSS         rppd w=10u l=2.650u

.ends lna_match
