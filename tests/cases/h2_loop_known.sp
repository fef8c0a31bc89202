three known VCCS loops, probed like the three followers of the loop bench
* ============================================================================
* h2_loop_known.sp   Ideal three-pole loops of the three loop-bench followers
* ============================================================================

* Loop gain is gm1 Z1 gm2 Z2 gm3 (Z3 || Zb), where Zb loads OUT through the probe.
* Only gm3 differs between the loops. The test reads these values back from this file.
.param gm1=1m  r1=1meg c1=1.59n
.param gm2=1m  r2=10k  c2=0.53p
.param gm3=1m  r3=20k  c3=0.1p
.param rb=20k  cb=0.06p
.param gm3_lo=0.5m
.param gm3_hi=2m

* ----------------------------------------------------------------------------
* Loop with OUT at INP
* ----------------------------------------------------------------------------
vinp       inp       0         dc 0 pulse(0 3m 50n 0.1n 0.1n 10u 20u)
g1         0         n1        inp       fb        {gm1}
ra         n1        0         {r1}
ca         n1        0         {c1}
g2         n2        0         n1        0         {gm2}
rb2        n2        0         {r2}
cb2        n2        0         {c2}
g3         out       0         n2        0         {gm3}
rc3        out       0         {r3}
cc3        out       0         {c3}
rload      fb        0         {rb}
cload      fb        0         {cb}
vprobe     fb        out       dc 0      ac 1
iprobe     0         fb        dc 0      ac 0

* ----------------------------------------------------------------------------
* Loops with OUT 0.25 V below and above INP, set by the probe source
* ----------------------------------------------------------------------------
vinp_lo    inp_lo    0         dc 0 pulse(0 3m 50n 0.1n 0.1n 10u 20u)
g1_lo      0         n1_lo     inp_lo    fb_lo     {gm1}
ra_lo      n1_lo     0         {r1}
ca_lo      n1_lo     0         {c1}
g2_lo      n2_lo     0         n1_lo     0         {gm2}
rb2_lo     n2_lo     0         {r2}
cb2_lo     n2_lo     0         {c2}
g3_lo      out_lo    0         n2_lo     0         {gm3_lo}
rc3_lo     out_lo    0         {r3}
cc3_lo     out_lo    0         {c3}
rload_lo   fb_lo     0         {rb}
cload_lo   fb_lo     0         {cb}
vprobe_lo  fb_lo     out_lo    dc 0.25   ac 1
iprobe_lo  0         fb_lo     dc 0      ac 0

vinp_hi    inp_hi    0         dc 0 pulse(0 3m 50n 0.1n 0.1n 10u 20u)
g1_hi      0         n1_hi     inp_hi    fb_hi     {gm1}
ra_hi      n1_hi     0         {r1}
ca_hi      n1_hi     0         {c1}
g2_hi      n2_hi     0         n1_hi     0         {gm2}
rb2_hi     n2_hi     0         {r2}
cb2_hi     n2_hi     0         {c2}
g3_hi      out_hi    0         n2_hi     0         {gm3_hi}
rc3_hi     out_hi    0         {r3}
cc3_hi     out_hi    0         {c3}
rload_hi   fb_hi     0         {rb}
cload_hi   fb_hi     0         {cb}
vprobe_hi  fb_hi     out_hi    dc -0.25  ac 1
iprobe_hi  0         fb_hi     dc 0      ac 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 0.1n 1.5u 0 0.2n
wrdata loop_tran.dat    v(inp)    v(out)
wrdata loop_lo_tran.dat v(inp_lo) v(out_lo)
wrdata loop_hi_tran.dat v(inp_hi) v(out_hi)
ac dec 100 1 10G
wrdata loop_ac_v.dat    v(fb)    i(vprobe)
wrdata loop_lo_ac_v.dat v(fb_lo) i(vprobe_lo)
wrdata loop_hi_ac_v.dat v(fb_hi) i(vprobe_hi)
alter vprobe    acmag=0
alter vprobe_lo acmag=0
alter vprobe_hi acmag=0
alter iprobe    acmag=1
alter iprobe_lo acmag=1
alter iprobe_hi acmag=1
ac dec 100 1 10G
wrdata loop_ac_i.dat    v(fb)    i(vprobe)
wrdata loop_lo_ac_i.dat v(fb_lo) i(vprobe_lo)
wrdata loop_hi_ac_i.dat v(fb_hi) i(vprobe_hi)
.endc

.end
