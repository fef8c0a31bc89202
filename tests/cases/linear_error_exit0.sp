alter of a device that is not there, which ngspice reports and exits 0 on
* ============================================================================
* linear_error_exit0.sp   Error line from ngspice with a clean exit
* ============================================================================
r1   a    0    1k
v1   a    0    1

.control
op
alter rmissing 2k
print v(a)
.endc

.end
