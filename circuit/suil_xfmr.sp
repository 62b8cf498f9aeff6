* SUIL coupled coils

* Lp from p1 to p2 and Lsec from s1 to s2, the dotted ends p1 and s1. Current into p1 and into s1
* aids the flux. Each coil carries the series loss of a Q of 10 at 2.44 GHz, and the coupling is
* that of a stacked top-metal pair. The coils sit off the drawn core.
.subckt suil_xfmr p1 p2 s1 s2 lp=4n lsec=4n k=0.7
Lp p1 p_mid {lp}
Rp p_mid p2 {2*3.141592653589793*2.44e9*lp/10}
Lsec s1 s_mid {lsec}
Rsec s_mid s2 {2*3.141592653589793*2.44e9*lsec/10}
Kpair Lp Lsec {k}
.ends suil_xfmr
