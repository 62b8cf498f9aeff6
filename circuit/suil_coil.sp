* SUIL lumped coil

* Series loss fixed for a Q of 10 at 2.44 GHz. The coils sit off the drawn core.
.subckt suil_coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.141592653589793*2.44e9*l/10}
.ends suil_coil
