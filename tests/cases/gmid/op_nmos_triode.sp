* sg13_hv_nmos in triode between VDS nodes
* ==============================================================================
* op_nmos_triode.sp   sg13_hv_nmos in triode between VDS nodes
* ==============================================================================
* VDS = 30 mV lies between the table nodes 10 mV and 50 mV

.lib cornerMOShv.lib mos_tt
.temp 27

XM1 d g s b sg13_hv_nmos w=10u l=2.5u ng=1
Vd d 0 0.33
Vg g 0 1.825
Vs s 0 0.3
Vb b 0 0

.control
set num_threads=1
save all @n.xm1.nsg13_hv_nmos[gm] @n.xm1.nsg13_hv_nmos[gds] @n.xm1.nsg13_hv_nmos[w] @n.xm1.nsg13_hv_nmos[l]
+ @n.xm1.nsg13_hv_nmos[cgg] @n.xm1.nsg13_hv_nmos[cgs] @n.xm1.nsg13_hv_nmos[cgd] @n.xm1.nsg13_hv_nmos[cgsol] @n.xm1.nsg13_hv_nmos[cgdol]
op
let w_um   = @n.xm1.nsg13_hv_nmos[w] * 1e6
let l_um   = @n.xm1.nsg13_hv_nmos[l] * 1e6
let vgs_v  = v(g) - v(s)
let vds_v  = v(d) - v(s)
let vsb_v  = v(s) - v(b)
let id_a   = -i(Vd)
let gm_s   = @n.xm1.nsg13_hv_nmos[gm]
let gds_s  = @n.xm1.nsg13_hv_nmos[gds]
let cgg_f  = @n.xm1.nsg13_hv_nmos[cgg] + @n.xm1.nsg13_hv_nmos[cgsol] + @n.xm1.nsg13_hv_nmos[cgdol]
let cgs_f  = @n.xm1.nsg13_hv_nmos[cgs] + @n.xm1.nsg13_hv_nmos[cgsol]
let cgd_f  = @n.xm1.nsg13_hv_nmos[cgd] + @n.xm1.nsg13_hv_nmos[cgdol]
print w_um l_um vgs_v vds_v vsb_v id_a gm_s gds_s cgg_f cgs_f cgd_f
.endc
.end
