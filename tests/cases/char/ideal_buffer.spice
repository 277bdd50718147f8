* Stand-in for lsup_x1 whose output stage is two smooth conductances, so that its supply
* draws C V^2 of a pure load. They conduct apart in A, so no current flows from VDDH to VSS.
.subckt lsup_x1 A Y VDD VDDH VSS
CIN A VSS 2f
BUP VDDH Y I = v(VDDH, Y) * 5e-4 * (1 + tanh(40 * (v(A) - 0.8))) / 2
BDOWN Y VSS I = v(Y, VSS) * 5e-4 * (1 + tanh(40 * (0.4 - v(A)))) / 2
.ends lsup_x1
