* divider deck that reports its midpoint
* ----------------------------------------------------------------------------
* divider.sp      resistor divider with one RESULT line
* ----------------------------------------------------------------------------

V1 a 0 1.2
R1 a y 1k
R2 y 0 1k

.control
set num_threads=1
op
let middle = v(y)
echo RESULT middle $&middle
.endc
.end
