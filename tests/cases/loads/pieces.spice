* two nodes after RC extraction: pieces, resistors, continuation lines
.subckt pieces P_0 P_1
+ VDD VSS
Rw0 P_0 P_0__n1 181.1
Rw1 P_0__n1 P_0__label3xn7 90.5
Cw0 P_0 VSS 4e-16
Cw1 P_0__n1 VSS 0.3f
Cw2 P_0__label3xn7 P_1__n2 0.2fF
Cw3 P_0 P_0__label3xn7 5f
Cw4 P_1 VDD
+ 6e-16
Cw5 P_1__n2 VSS 0.0003p $ **FLOATING
Cw6 P_1__n2 EN 1e-16
X0 P_1 P_0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3
+ l=0.15
.ends pieces

* a second subckt, not measured unless asked for
.subckt other Q_0 VSS
C0 Q_0 VSS 1f
.ends other
