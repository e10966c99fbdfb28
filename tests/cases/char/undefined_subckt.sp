* deck whose instance has no subcircuit
* ----------------------------------------------------------------------------
* undefined_subckt.sp      ngspice stops at parse and exits with 1
* ----------------------------------------------------------------------------

V1 a 0 1.2
X1 a 0 st_none_1

.control
set num_threads=1
op
echo RESULT middle 0.6
.endc
.end
