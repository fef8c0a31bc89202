# Proposed scheme at the transconductances of Table 1 of "Improved Frequency
# Compensation Technique for Three-Stage Amplifiers" (Section 4), in the model
# of segnest.sizing.equations without the damping branch (variant undamped).
#
# Table 1 gives gm1, gm2, gm6, gm9, gm10, gm12 and gm8. The mirror devices M3,
# M4, M11 and MB3 are taken at 160 uA/V as well. The stage resistances are not
# in the paper and are chosen here for A0 = 90.7 dB (Table 3) with gains of
# 50, 50 and 13.7, and R3 = n RO with n = gm8/gm10 = 5, so R3 CC = RO CL with
# CC = CL/n. Every parasitic capacitance, coupling and output conductance that
# the paper drops is zero.
variant = "undamped"
formula_mhz = 12.7324
paper_mhz   = 12.31

[values]
gm1    = 160e-6
gm2    = 160e-6
gm3    = 160e-6
gm4    = 160e-6
gm6    = 160e-6
gm8    = 800e-6
gm9    = 160e-6
gm10   = 160e-6
gm11   = 160e-6
gm12   = 160e-6
gmmb3  = 160e-6
gmbs1  = 0.0
gmbs2  = 0.0
gds1   = 0.0
gds2   = 0.0
gds3   = 0.0
gds4   = 0.0
gds6   = 0.0
gds8   = 0.0
gds9   = 0.0
gds10  = 0.0
gdsmb3 = 0.0
gt     = 0.0
ct     = 0.0
gmir   = 0.0
cmir   = 0.0
g1     = 3.2e-6
c1     = 0.0
g2     = 3.2e-6
c2     = 0.0
g3     = 11.6667e-6
c3     = 0.0
g4     = 0.0
c4     = 0.0
go     = 58.3333e-6
co     = 0.0
gpb    = 0.0
cpb    = 0.0
cgsp   = 0.0
cgsn   = 0.0
cgd1   = 0.0
cgd2   = 0.0
cgd6   = 0.0
cgd8   = 0.0
cc     = 2e-12
cl     = 10e-12
