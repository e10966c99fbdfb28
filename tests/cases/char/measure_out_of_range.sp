* divider deck with a crossing that never happens
* ----------------------------------------------------------------------------
* measure_out_of_range.sp      ngspice prints an Error but exits with 0
* ----------------------------------------------------------------------------

V1 a 0 PWL(0 0 1n 1.2)
R1 a y 1k
R2 y 0 1k

.control
set num_threads=1
tran 1p 2n
meas tran tout when v(y)=1.0 rise=1
echo RESULT tout $&tout
.endc
.end
