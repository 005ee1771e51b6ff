* a flat netlist with known wiring: n1 has 12.5 fF, emit 3 fF, n1 to emit 1 fF counts on both
.subckt core rfin emit n1 vss
X0 n1 base emit vss npn13g2 nx=1
C0 n1 vss 10f
C1 n1 vss 1.5e-15
Cw2 emit n1 1f
C3 emit vss 2f
C4 rfin vss 0.0e+00
.ends core
