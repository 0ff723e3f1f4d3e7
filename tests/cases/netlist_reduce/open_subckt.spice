.subckt cell a vss
C0 a vss 2f
