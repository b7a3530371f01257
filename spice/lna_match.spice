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
* 28.2 pF DC block
XC1     RFIN  N4                cap_cmim w=137.1u l=137.1u
* 1.3 nH, with 1.96 ohm for Q = 10 at 2.4 GHz (15.08e9 is 2 pi 2.4 GHz). It
* resonates with the input of cell 1, about 1 pF with its Miller part, near
* 4.5 GHz and holds the gate voltage up at the top of the band.
L2      N4    N5    {1.3n*l2_scale}
RL2     N5    RFG   {15.0796447e9*1.3n*l2_scale/q_inductor}

* ------------------------------------------------------------------------------
* Shunt branch at the gate
* ------------------------------------------------------------------------------
* R1 gives the input its real part where L1 is low, in the lower half of the
* band, and L1 lifts it off the gate towards 5 GHz, where cell 1's own input
* conductance takes over. The five values come from doc/match_fit.py, which
* fits them to the extracted core at the four corners with the inductors also
* at 5 % each way and a Q of 8 (doc/match_fit.md).
* 7.76 pF, with L1 a series resonance near 0.7 GHz
XC2     RFG   N1                cap_cmim w=71.9u l=71.9u
* 6.6 nH, with 9.95 ohm for Q = 10
L1      N1    N2    {6.6n*l1_scale}
RL1     N2    N3    {15.0796447e9*6.6n*l1_scale/q_inductor}
* 79.5 ohm
XR1     N3    VSS   VSS         rppd w=10u l=2.791u

.ends lna_match
