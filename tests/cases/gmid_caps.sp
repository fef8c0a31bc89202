sg13_lv_nmos capacitances from the PSP operating point and from AC currents
* ============================================================================
* gmid_caps.sp   Operating-point capacitances against AC terminal currents
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27

xm    d     g     0     b     sg13_lv_nmos w=10u l=0.5u ng=2
vg    g     0     dc 0.6  ac 0
vd    d     0     dc 0.6  ac 0
vb    b     0     dc 0

.control
op
let ids   = @n.xm.nsg13_lv_nmos[ids]
let gm    = @n.xm.nsg13_lv_nmos[gm]
let gds   = @n.xm.nsg13_lv_nmos[gds]
let gmb   = @n.xm.nsg13_lv_nmos[gmb]
let cgg   = @n.xm.nsg13_lv_nmos[cgg]
let cgd   = @n.xm.nsg13_lv_nmos[cgd]
let cdd   = @n.xm.nsg13_lv_nmos[cdd]
let cgsol = @n.xm.nsg13_lv_nmos[cgsol]
let cgdol = @n.xm.nsg13_lv_nmos[cgdol]
let cjd   = @n.xm.nsg13_lv_nmos[cjd]
let vth   = @n.xm.nsg13_lv_nmos[vth]
print ids gm gds gmb cgg cgd cdd cgsol cgdol cjd vth

* gate driven: total gate capacitance
alter vg ac=1
ac lin 1 1meg 1meg
let gate_total = -imag(i(vg)) / (2 * pi * 1e6)
print gate_total

* drain driven: gate-drain and total drain capacitance
alter vg ac=0
alter vd ac=1
ac lin 1 1meg 1meg
let gate_drain  = imag(i(vg)) / (2 * pi * 1e6)
let drain_total = -imag(i(vd)) / (2 * pi * 1e6)
print gate_drain drain_total
.endc
.end
