* ============================================================================
* gmid_probe.spice   One transistor at a fixed bias, for the follower
* ============================================================================
* Fields in braces are filled in by the test before use. VDD, INP and INN are
* left open inside, and OUT and IBIAS are loaded so every node has a DC path.
.subckt gmid_probe VDD VSS INP INN OUT IBIAS
xm1   d     g     VSS   b     {model} w=10u l={l}u ng=2
vg    g     VSS   {vg}
vd    d     VSS   {vd}
vb    b     VSS   {vb}
rout  OUT   VSS   100k
rib   IBIAS VSS   10k
.ends gmid_probe
