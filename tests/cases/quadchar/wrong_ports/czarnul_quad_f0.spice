* czarnul_quad_f0 with its output ports exchanged, a case of the port check

.subckt czarnul_quad_f0 INP INN OUTN OUTP VC1 VC2 VSS
XA1 OUTP VC1 INP VSS sg13_hv_nmos w=1.5u l=4u ng=1
XB1 OUTP VC2 INN VSS sg13_hv_nmos w=1.5u l=4u ng=1
XC1 OUTN VC2 INP VSS sg13_hv_nmos w=1.5u l=4u ng=1
XD1 OUTN VC1 INN VSS sg13_hv_nmos w=1.5u l=4u ng=1
.ends
