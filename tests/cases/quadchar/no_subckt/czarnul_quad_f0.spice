* czarnul_quad_f0 cut short before its subcircuit line, a case of the netlist check

XA1 OUTP VC1 INP VSS sg13_hv_nmos w=1.5u l=4u ng=1
XB1 OUTP VC2 INN VSS sg13_hv_nmos w=1.5u l=4u ng=1
