* Two .param that name each other
.subckt bad a b
.param side_a={side_b}
.param side_b={side_a}
xc1   a    b    cap_cmim w={side_a} l=20u
.ends bad
