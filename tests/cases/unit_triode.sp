* quad unit in triode, tt corner
* ==============================================================================
* unit_triode.sp   triode conductance of the quad unit
* ==============================================================================
* Run from a folder holding the kit's .spiceinit; other corners in edited copies.

.lib cornerMOShv.lib mos_tt
.option temp=27

X1 d g s 0 sg13_hv_nmos w=1.5u l=4u ng=1
Vd d 0 0.76
Vs s 0 0.75
Vg g 0 2.0

.control
dc Vg 2.0 2.6 0.3
let g = i(vs)/0.01
print v(g) g
.endc
.end
