* czarnul_quad_q, a copy of the schematic cell beside a case of the netlist check

.subckt czarnul_quad_q INP INN OUTP OUTN VC1 VC2 VSS
XA1_1 nA1_1 VC1 INP VSS sg13_hv_nmos w=1.5u l=4u ng=1
XA1_2 OUTP VC1 nA1_1 VSS sg13_hv_nmos w=1.5u l=4u ng=1
XA2_1 nA2_1 VC1 INP VSS sg13_hv_nmos w=1.5u l=4u ng=1
XA2_2 OUTP VC1 nA2_1 VSS sg13_hv_nmos w=1.5u l=4u ng=1
XB1_1 nB1_1 VC2 INN VSS sg13_hv_nmos w=1.5u l=4u ng=1
XB1_2 OUTP VC2 nB1_1 VSS sg13_hv_nmos w=1.5u l=4u ng=1
XB2_1 nB2_1 VC2 INN VSS sg13_hv_nmos w=1.5u l=4u ng=1
XB2_2 OUTP VC2 nB2_1 VSS sg13_hv_nmos w=1.5u l=4u ng=1
XC1_1 nC1_1 VC2 INP VSS sg13_hv_nmos w=1.5u l=4u ng=1
XC1_2 OUTN VC2 nC1_1 VSS sg13_hv_nmos w=1.5u l=4u ng=1
XC2_1 nC2_1 VC2 INP VSS sg13_hv_nmos w=1.5u l=4u ng=1
XC2_2 OUTN VC2 nC2_1 VSS sg13_hv_nmos w=1.5u l=4u ng=1
XD1_1 nD1_1 VC1 INN VSS sg13_hv_nmos w=1.5u l=4u ng=1
XD1_2 OUTN VC1 nD1_1 VSS sg13_hv_nmos w=1.5u l=4u ng=1
XD2_1 nD2_1 VC1 INN VSS sg13_hv_nmos w=1.5u l=4u ng=1
XD2_2 OUTN VC1 nD2_1 VSS sg13_hv_nmos w=1.5u l=4u ng=1
.ends
