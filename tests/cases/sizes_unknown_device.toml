# ============================================================================
# sizes_unknown_device.toml   m13 added, the template has none
# ============================================================================
cell     = "amp3"
topology = "proposed"

[device]
mb1 = {type = "nmos", w = 2.0,  l = 2.0, ng = 1}
mb2 = {type = "nmos", w = 2.0,  l = 2.0, ng = 1}
mb3 = {type = "pmos", w = 4.0,  l = 1.0, ng = 1}
m0  = {type = "nmos", w = 4.0,  l = 2.0, ng = 2}
m1  = {type = "nmos", w = 10.0, l = 1.0, ng = 2}
m2  = {type = "nmos", w = 10.0, l = 1.0, ng = 2}
m3  = {type = "pmos", w = 4.0,  l = 1.0, ng = 1}
m4  = {type = "pmos", w = 4.0,  l = 1.0, ng = 1}
m5  = {type = "nmos", w = 4.0,  l = 2.0, ng = 2}
m6  = {type = "pmos", w = 8.0,  l = 1.0, ng = 2}
m7  = {type = "nmos", w = 40.0, l = 1.0, ng = 10}
m8  = {type = "pmos", w = 40.0, l = 0.5, ng = 10}
m9  = {type = "pmos", w = 4.0,  l = 2.0, ng = 2}
m10 = {type = "pmos", w = 8.0,  l = 0.5, ng = 2}
m11 = {type = "nmos", w = 4.0,  l = 0.5, ng = 2}
m12 = {type = "nmos", w = 4.0,  l = 0.5, ng = 2}
cc  = {type = "cmim", w = 36.0, l = 36.0}
rd  = {type = "rppd", w = 1.0,  l = 14.0}
cd  = {type = "cmim", w = 26.0, l = 26.0}
rb1 = {type = "rppd", w = 0.5,  l = 95.0}
rb2 = {type = "rppd", w = 0.5,  l = 95.0}
rb3 = {type = "rppd", w = 0.5,  l = 95.0}
rb4 = {type = "rppd", w = 0.5,  l = 95.0}
rb5 = {type = "rppd", w = 0.5,  l = 95.0}
rb6 = {type = "rppd", w = 0.5,  l = 95.0}
m13 = {type = "nmos", w = 4.0,  l = 1.0, ng = 1}
