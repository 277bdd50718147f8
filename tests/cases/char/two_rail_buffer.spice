* Stand-in for lsup_x1 that draws from both rails with figures worked by hand.
* Its output stage is that of ideal_buffer.spice. Node M follows A from VDDH and
* node N is !A from VDD, each through smooth conductances that conduct apart in A.
* So VDDH gives CM VDDH^2 when A rises and VDD gives CN VDD^2 when A falls, and
* neither edge has any current from a rail to VSS. The leakage is RVDD and RIN
* in both states, and BLEAK from VDDH with A high.
.subckt lsup_x1 A Y VDD VDDH VSS
CIN A VSS 2f
RIN A VSS 2.4e11
RVDD VDD VSS 1.2e11
BLEAK VDDH VSS I = v(VDDH) * 1e-12 * (1 + tanh(40 * (v(A) - 0.6))) / 2
BUP VDDH Y I = v(VDDH, Y) * 5e-4 * (1 + tanh(40 * (v(A) - 0.8))) / 2
BDOWN Y VSS I = v(Y, VSS) * 5e-4 * (1 + tanh(40 * (0.4 - v(A)))) / 2
BMUP VDDH M I = v(VDDH, M) * 5e-5 * (1 + tanh(40 * (v(A) - 0.8))) / 2
BMDOWN M VSS I = v(M, VSS) * 5e-5 * (1 + tanh(40 * (0.4 - v(A)))) / 2
CM M VSS 10f
BNUP VDD N I = v(VDD, N) * 5e-5 * (1 + tanh(40 * (0.4 - v(A)))) / 2
BNDOWN N VSS I = v(N, VSS) * 5e-5 * (1 + tanh(40 * (v(A) - 0.8))) / 2
CN N VSS 5f
.ends lsup_x1
