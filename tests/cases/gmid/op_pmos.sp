* sg13_hv_pmos operating point off the table grid
* ==============================================================================
* op_pmos.sp   sg13_hv_pmos operating point off the table grid
* ==============================================================================
* Source and bulk near the supply, unlike the table sweeps, which hold the source at 0

.lib cornerMOShv.lib mos_tt
.temp 27

XM1 d g s b sg13_hv_pmos w=10u l=1.6u ng=1
Vd d 0 1.6
Vg g 0 1.675
Vs s 0 3.0
Vb b 0 3.2

.control
set num_threads=1
save all @n.xm1.nsg13_hv_pmos[gm] @n.xm1.nsg13_hv_pmos[gds] @n.xm1.nsg13_hv_pmos[w] @n.xm1.nsg13_hv_pmos[l]
+ @n.xm1.nsg13_hv_pmos[cgg] @n.xm1.nsg13_hv_pmos[cgs] @n.xm1.nsg13_hv_pmos[cgd] @n.xm1.nsg13_hv_pmos[cgsol] @n.xm1.nsg13_hv_pmos[cgdol]
op
let w_um   = @n.xm1.nsg13_hv_pmos[w] * 1e6
let l_um   = @n.xm1.nsg13_hv_pmos[l] * 1e6
let vgs_v  = v(s) - v(g)
let vds_v  = v(s) - v(d)
let vsb_v  = v(b) - v(s)
let id_a   = i(Vd)
let gm_s   = @n.xm1.nsg13_hv_pmos[gm]
let gds_s  = @n.xm1.nsg13_hv_pmos[gds]
let cgg_f  = @n.xm1.nsg13_hv_pmos[cgg] + @n.xm1.nsg13_hv_pmos[cgsol] + @n.xm1.nsg13_hv_pmos[cgdol]
let cgs_f  = @n.xm1.nsg13_hv_pmos[cgs] + @n.xm1.nsg13_hv_pmos[cgsol]
let cgd_f  = @n.xm1.nsg13_hv_pmos[cgd] + @n.xm1.nsg13_hv_pmos[cgdol]
print w_um l_um vgs_v vds_v vsb_v id_a gm_s gds_s cgg_f cgs_f cgd_f
.endc
.end
