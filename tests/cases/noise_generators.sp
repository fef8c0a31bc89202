amp3 noise generators of the first stage in the unity-gain follower
* ============================================================================
* noise_generators.sp   Channel noise of m1 to m4, output-referred
* ============================================================================

.param vdd=1.2
.param cl=10p
.param vcm=0.6
.param ibias=10u

* standalone models and block, replaced by the batch runner
.include ../../netlists/amp3.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* ----------------------------------------------------------------------------
* Unity-gain follower as in the noise bench
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ibias   vdd    ibias  {ibias}
vinp    inp    0      dc {vcm} ac 1
cl      out    0      {cl}
xdut    vdd    0      inp    out    out    ibias  amp3

.control
* same sweep as the bench, with one summary a point for the generators
noise v(out) vinp dec 50 10 10meg 1
setplot previous
set wr_singlescale
set wr_vecnames

* PSP splits the channel thermal noise in two. idid is the part uncorrelated
* with the gate, and igig reaches the drain through the correlation network
* (its induced gate part is negligible below 10 MHz here).
wrdata noise_generators.txt inoise_spectrum onoise_spectrum onoise_n.xdut.xm1.nsg13_lv_nmos_idid onoise_n.xdut.xm1.nsg13_lv_nmos_igig onoise_n.xdut.xm2.nsg13_lv_nmos_idid onoise_n.xdut.xm2.nsg13_lv_nmos_igig onoise_n.xdut.xm3.nsg13_lv_pmos_idid onoise_n.xdut.xm3.nsg13_lv_pmos_igig onoise_n.xdut.xm4.nsg13_lv_pmos_idid onoise_n.xdut.xm4.nsg13_lv_pmos_igig
.endc

.end
