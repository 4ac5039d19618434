* ==============================================================================
* quad.inc   czarnul_quad_f0 differential and terminal conductance
* ==============================================================================

.include czarnul_quad_f0.spice

.param vcm = 0.75  vc2 = 2.05
.csparam vdd_v = {vdd}
.csparam vc2_v = {vc2}
.csparam cap_f = {cap}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VCM   cm     0    {vcm}
VC2   vc2    0    {vc2}
VC1   vc1    0    {vc2 + 0.5}

* ------------------------------------------------------------------------------
* Differential conductance
* ------------------------------------------------------------------------------

* 1 V differential across INP and INN, outputs held at VCM
XD    dinp   dinn  doutp doutn vc1 vc2 0 czarnul_quad_f0
VDP   dinp   cm    dc 0 ac 0.5
VDN   dinn   cm    dc 0 ac 0.5 180
VOP   doutp  cm    dc 0 ac 0
VON   doutn  cm    dc 0 ac 0

* ------------------------------------------------------------------------------
* Terminal conductance
* ------------------------------------------------------------------------------

* 1 V on INP alone, the other three terminals held at VCM
XT    tinp   cm    cm    cm    vc1 vc2 0 czarnul_quad_f0
VTP   tinp   cm    dc 0 ac 1

* ------------------------------------------------------------------------------
* Unit devices
* ------------------------------------------------------------------------------

XU1   u1     vc1   cm    0     sg13_hv_nmos w=1.5u l=4u ng=1
VU1   u1     cm    dc 0 ac 1
XU2   u2     vc2   cm    0     sg13_hv_nmos w=1.5u l=4u ng=1
VU2   u2     cm    dc 0 ac 1

.control
set num_threads = 1

* target and window
let target = 2*pi*1e6*cap_f
let lower = vc2_v + 0.01
let upper = vdd_v
set target = $&target
set lower = $&lower
set upper = $&upper

* bracket at VDD
alter vc1 dc = $upper
ac lin 1 1k 1k
let g = real(i(vop) - i(von))
set point = $upper
set reached = 0

* bisection, 24 steps
if g ge $target
  set reached = 1
  repeat 24
    let middle = ($lower + $upper)/2
    set middle = $&middle
    alter vc1 dc = $middle
    ac lin 1 1k 1k
    let g = real(i(vop) - i(von))
    if g lt $target
      set lower = $middle
    else
      set upper = $middle
    end
    destroy
  end
  let point = ($lower + $upper)/2
  set point = $&point
end

* figures at the point
alter vc1 dc = $point
ac lin 1 1k 1k
let vtune_v = $point
let reached = $reached
let cap_pf = cap_f*1e12
let g_target_us = $target*1e6
let g_us = real(i(vop) - i(von))*1e6
let terminal_us = -real(i(vtp))*1e6
let excess = terminal_us/g_us
let unit_us = (real(i(vu2)) - real(i(vu1)))*1e6
let kp_ua = unit_us/(vtune_v - vc2_v)/(1.5/4)
let g_hand_us = kp_ua*(10*1.5/4)*(vtune_v - vc2_v)
print vtune_v reached cap_pf g_target_us g_us g_hand_us kp_ua terminal_us excess
.endc
