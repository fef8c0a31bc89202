* rppd card for the passive sizer tests, values changed on purpose
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff=w+0.01e-6
+leff=(b+1)*l
+rzspec=40e-6
+rz=rzspec/w

NR1 1 bn 2 dt res_rppd L=leff W=weff

.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.02  ; width offset in um
+rc=rz
.ends rppd
