* ==============================================================================
* lna_match.spice  off-core input match, two inductors with Q of 10
* ==============================================================================

.subckt lna_match RFIN RFG VSS

* ------------------------------------------------------------------------------
* Series branch to the gate
* ------------------------------------------------------------------------------
* RFG carries the gate bias of cell 1, so no DC path may reach it.
* 30 pF DC block, 2.2 ohm at 2.4 GHz
XC1     RFIN  N4                cap_cmim w=141.4u l=141.4u
* 1.3 nH, with 1.96 ohm for Q = 10 at 2.4 GHz. It resonates with the input
* of cell 1, about 1 pF with its Miller part, near 4.5 GHz and holds the gate
* voltage up at the top of the band.
L2      N4    N5    1.3n
RL2     N5    RFG   1.96

* ------------------------------------------------------------------------------
* Shunt branch at the gate
* ------------------------------------------------------------------------------
* R1 gives the input its real part where L1 is low, in the lower half of the
* band, and L1 lifts it off the gate towards 5 GHz, where cell 1's own input
* conductance takes over. The values come from a fit of S11, S21 and the
* noise figure to the core's S-parameters at the four corners (doc/failures.rst,
* note 17).
* 10.8 pF, with L1 a series resonance near 0.6 GHz
XC2     RFG   N1                cap_cmim w=84.9u l=84.9u
* 6.25 nH, with 9.42 ohm for Q = 10
L1      N1    N2    6.25n
RL1     N2    N3    9.42
* 32.9 ohm
XR1     N3    VSS   VSS         rppd w=10u l=0.997u

.ends lna_match
