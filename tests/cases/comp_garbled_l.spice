* A cap_cmim whose length names a .param that is not there
.subckt bad a b
.param cd_w=32u
xc1   a    b    cap_cmim w={cd_w} l={cd_l}
.ends bad
