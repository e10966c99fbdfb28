* divider deck that reports nothing
* ----------------------------------------------------------------------------
* no_result.sp      resistor divider without a RESULT line
* ----------------------------------------------------------------------------

V1 a 0 1.2
R1 a y 1k
R2 y 0 1k

.control
set num_threads=1
op
.endc
.end
