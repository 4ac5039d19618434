* sg13_hv_nmos operating point off the table grid
* ==============================================================================
* op_nmos.sp   sg13_hv_nmos operating point off the table grid
* ==============================================================================
* Source lifted off the bulk, unlike the table sweeps, which hold the source at 0

.lib cornerMOShv.lib mos_tt
.temp 27

XM1 d g s b sg13_hv_nmos w=10u l=1.6u ng=1
Vd d 0 1.6
Vg g 0 1.325
Vs s 0 0.2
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
