* ring_sstfb: nine-stage rings of st_sstfb_1 with one to four tokens
* ----------------------------------------------------------------------------
* ring_sstfb.sp      nine-stage rings of st_sstfb_1
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and reset
* ----------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Vrn   rn   0  {vdd}

* ----------------------------------------------------------------------------
* Rings
* ----------------------------------------------------------------------------
* Stage j takes channel j-1 and drives channel j. Each ring draws its supply
* through a 0 V source whose current is integrated on 1 pF, so the charge
* node reads picocoulombs. The count node rises by one as channel 0 (either
* rail) rises through a narrow band around half the supply, so a glitch on a
* low rail adds nothing. Tokens are placed by .ic on the channel wires alone,
* and the stages' state nodes settle from them in the operating point.

* one0: one token, value 0
Vone0        vdd           one0_vdd      0
Xone0_0      one0_c8_0   one0_c8_1   one0_c0_0   one0_c0_1   rn  one0_vdd    0  st_sstfb_1
Xone0_1      one0_c0_0   one0_c0_1   one0_c1_0   one0_c1_1   rn  one0_vdd    0  st_sstfb_1
Xone0_2      one0_c1_0   one0_c1_1   one0_c2_0   one0_c2_1   rn  one0_vdd    0  st_sstfb_1
Xone0_3      one0_c2_0   one0_c2_1   one0_c3_0   one0_c3_1   rn  one0_vdd    0  st_sstfb_1
Xone0_4      one0_c3_0   one0_c3_1   one0_c4_0   one0_c4_1   rn  one0_vdd    0  st_sstfb_1
Xone0_5      one0_c4_0   one0_c4_1   one0_c5_0   one0_c5_1   rn  one0_vdd    0  st_sstfb_1
Xone0_6      one0_c5_0   one0_c5_1   one0_c6_0   one0_c6_1   rn  one0_vdd    0  st_sstfb_1
Xone0_7      one0_c6_0   one0_c6_1   one0_c7_0   one0_c7_1   rn  one0_vdd    0  st_sstfb_1
Xone0_8      one0_c7_0   one0_c7_1   one0_c8_0   one0_c8_1   rn  one0_vdd    0  st_sstfb_1
Fone0        0             one0_charge   Vone0         1
Cone0        one0_charge   0             1p
Bone0        0             one0_count    I=1p*max(ddt(tanh((v(one0_c0_0)+v(one0_c0_1))*{20/vdd}-10)),0)/2
Cone0_count  one0_count    0             1p
.ic v(one0_c0_0)={vdd} v(one0_c0_1)=0 v(one0_c1_0)=0 v(one0_c1_1)=0
+   v(one0_c2_0)=0 v(one0_c2_1)=0 v(one0_c3_0)=0 v(one0_c3_1)=0
+   v(one0_c4_0)=0 v(one0_c4_1)=0 v(one0_c5_0)=0 v(one0_c5_1)=0
+   v(one0_c6_0)=0 v(one0_c6_1)=0 v(one0_c7_0)=0 v(one0_c7_1)=0
+   v(one0_c8_0)=0 v(one0_c8_1)=0 v(one0_charge)=0 v(one0_count)=0

* one1: one token, value 1
Vone1        vdd           one1_vdd      0
Xone1_0      one1_c8_0   one1_c8_1   one1_c0_0   one1_c0_1   rn  one1_vdd    0  st_sstfb_1
Xone1_1      one1_c0_0   one1_c0_1   one1_c1_0   one1_c1_1   rn  one1_vdd    0  st_sstfb_1
Xone1_2      one1_c1_0   one1_c1_1   one1_c2_0   one1_c2_1   rn  one1_vdd    0  st_sstfb_1
Xone1_3      one1_c2_0   one1_c2_1   one1_c3_0   one1_c3_1   rn  one1_vdd    0  st_sstfb_1
Xone1_4      one1_c3_0   one1_c3_1   one1_c4_0   one1_c4_1   rn  one1_vdd    0  st_sstfb_1
Xone1_5      one1_c4_0   one1_c4_1   one1_c5_0   one1_c5_1   rn  one1_vdd    0  st_sstfb_1
Xone1_6      one1_c5_0   one1_c5_1   one1_c6_0   one1_c6_1   rn  one1_vdd    0  st_sstfb_1
Xone1_7      one1_c6_0   one1_c6_1   one1_c7_0   one1_c7_1   rn  one1_vdd    0  st_sstfb_1
Xone1_8      one1_c7_0   one1_c7_1   one1_c8_0   one1_c8_1   rn  one1_vdd    0  st_sstfb_1
Fone1        0             one1_charge   Vone1         1
Cone1        one1_charge   0             1p
Bone1        0             one1_count    I=1p*max(ddt(tanh((v(one1_c0_0)+v(one1_c0_1))*{20/vdd}-10)),0)/2
Cone1_count  one1_count    0             1p
.ic v(one1_c0_0)=0 v(one1_c0_1)={vdd} v(one1_c1_0)=0 v(one1_c1_1)=0
+   v(one1_c2_0)=0 v(one1_c2_1)=0 v(one1_c3_0)=0 v(one1_c3_1)=0
+   v(one1_c4_0)=0 v(one1_c4_1)=0 v(one1_c5_0)=0 v(one1_c5_1)=0
+   v(one1_c6_0)=0 v(one1_c6_1)=0 v(one1_c7_0)=0 v(one1_c7_1)=0
+   v(one1_c8_0)=0 v(one1_c8_1)=0 v(one1_charge)=0 v(one1_count)=0

* two: two tokens, values 0 1 on channels 0 4
Vtwo         vdd           two_vdd       0
Xtwo_0       two_c8_0    two_c8_1    two_c0_0    two_c0_1    rn  two_vdd     0  st_sstfb_1
Xtwo_1       two_c0_0    two_c0_1    two_c1_0    two_c1_1    rn  two_vdd     0  st_sstfb_1
Xtwo_2       two_c1_0    two_c1_1    two_c2_0    two_c2_1    rn  two_vdd     0  st_sstfb_1
Xtwo_3       two_c2_0    two_c2_1    two_c3_0    two_c3_1    rn  two_vdd     0  st_sstfb_1
Xtwo_4       two_c3_0    two_c3_1    two_c4_0    two_c4_1    rn  two_vdd     0  st_sstfb_1
Xtwo_5       two_c4_0    two_c4_1    two_c5_0    two_c5_1    rn  two_vdd     0  st_sstfb_1
Xtwo_6       two_c5_0    two_c5_1    two_c6_0    two_c6_1    rn  two_vdd     0  st_sstfb_1
Xtwo_7       two_c6_0    two_c6_1    two_c7_0    two_c7_1    rn  two_vdd     0  st_sstfb_1
Xtwo_8       two_c7_0    two_c7_1    two_c8_0    two_c8_1    rn  two_vdd     0  st_sstfb_1
Ftwo         0             two_charge    Vtwo          1
Ctwo         two_charge    0             1p
Btwo         0             two_count     I=1p*max(ddt(tanh((v(two_c0_0)+v(two_c0_1))*{20/vdd}-10)),0)/2
Ctwo_count   two_count     0             1p
.ic v(two_c0_0)={vdd} v(two_c0_1)=0 v(two_c1_0)=0 v(two_c1_1)=0
+   v(two_c2_0)=0 v(two_c2_1)=0 v(two_c3_0)=0 v(two_c3_1)=0
+   v(two_c4_0)=0 v(two_c4_1)={vdd} v(two_c5_0)=0 v(two_c5_1)=0
+   v(two_c6_0)=0 v(two_c6_1)=0 v(two_c7_0)=0 v(two_c7_1)=0
+   v(two_c8_0)=0 v(two_c8_1)=0 v(two_charge)=0 v(two_count)=0

* three: three tokens, values 0 1 0 on channels 0 3 6
Vthree       vdd           three_vdd     0
Xthree_0     three_c8_0  three_c8_1  three_c0_0  three_c0_1  rn  three_vdd   0  st_sstfb_1
Xthree_1     three_c0_0  three_c0_1  three_c1_0  three_c1_1  rn  three_vdd   0  st_sstfb_1
Xthree_2     three_c1_0  three_c1_1  three_c2_0  three_c2_1  rn  three_vdd   0  st_sstfb_1
Xthree_3     three_c2_0  three_c2_1  three_c3_0  three_c3_1  rn  three_vdd   0  st_sstfb_1
Xthree_4     three_c3_0  three_c3_1  three_c4_0  three_c4_1  rn  three_vdd   0  st_sstfb_1
Xthree_5     three_c4_0  three_c4_1  three_c5_0  three_c5_1  rn  three_vdd   0  st_sstfb_1
Xthree_6     three_c5_0  three_c5_1  three_c6_0  three_c6_1  rn  three_vdd   0  st_sstfb_1
Xthree_7     three_c6_0  three_c6_1  three_c7_0  three_c7_1  rn  three_vdd   0  st_sstfb_1
Xthree_8     three_c7_0  three_c7_1  three_c8_0  three_c8_1  rn  three_vdd   0  st_sstfb_1
Fthree       0             three_charge  Vthree        1
Cthree       three_charge  0             1p
Bthree       0             three_count   I=1p*max(ddt(tanh((v(three_c0_0)+v(three_c0_1))*{20/vdd}-10)),0)/2
Cthree_count three_count   0             1p
.ic v(three_c0_0)={vdd} v(three_c0_1)=0 v(three_c1_0)=0 v(three_c1_1)=0
+   v(three_c2_0)=0 v(three_c2_1)=0 v(three_c3_0)=0 v(three_c3_1)={vdd}
+   v(three_c4_0)=0 v(three_c4_1)=0 v(three_c5_0)=0 v(three_c5_1)=0
+   v(three_c6_0)={vdd} v(three_c6_1)=0 v(three_c7_0)=0 v(three_c7_1)=0
+   v(three_c8_0)=0 v(three_c8_1)=0 v(three_charge)=0 v(three_count)=0

* four: four tokens, values 0 1 0 1 on channels 0 2 4 6
Vfour        vdd           four_vdd      0
Xfour_0      four_c8_0   four_c8_1   four_c0_0   four_c0_1   rn  four_vdd    0  st_sstfb_1
Xfour_1      four_c0_0   four_c0_1   four_c1_0   four_c1_1   rn  four_vdd    0  st_sstfb_1
Xfour_2      four_c1_0   four_c1_1   four_c2_0   four_c2_1   rn  four_vdd    0  st_sstfb_1
Xfour_3      four_c2_0   four_c2_1   four_c3_0   four_c3_1   rn  four_vdd    0  st_sstfb_1
Xfour_4      four_c3_0   four_c3_1   four_c4_0   four_c4_1   rn  four_vdd    0  st_sstfb_1
Xfour_5      four_c4_0   four_c4_1   four_c5_0   four_c5_1   rn  four_vdd    0  st_sstfb_1
Xfour_6      four_c5_0   four_c5_1   four_c6_0   four_c6_1   rn  four_vdd    0  st_sstfb_1
Xfour_7      four_c6_0   four_c6_1   four_c7_0   four_c7_1   rn  four_vdd    0  st_sstfb_1
Xfour_8      four_c7_0   four_c7_1   four_c8_0   four_c8_1   rn  four_vdd    0  st_sstfb_1
Ffour        0             four_charge   Vfour         1
Cfour        four_charge   0             1p
Bfour        0             four_count    I=1p*max(ddt(tanh((v(four_c0_0)+v(four_c0_1))*{20/vdd}-10)),0)/2
Cfour_count  four_count    0             1p
.ic v(four_c0_0)={vdd} v(four_c0_1)=0 v(four_c1_0)=0 v(four_c1_1)=0
+   v(four_c2_0)=0 v(four_c2_1)={vdd} v(four_c3_0)=0 v(four_c3_1)=0
+   v(four_c4_0)={vdd} v(four_c4_1)=0 v(four_c5_0)=0 v(four_c5_1)=0
+   v(four_c6_0)=0 v(four_c6_1)={vdd} v(four_c7_0)=0 v(four_c7_1)=0
+   v(four_c8_0)=0 v(four_c8_1)=0 v(four_charge)=0 v(four_count)=0

* ----------------------------------------------------------------------------
* Leakage
* ----------------------------------------------------------------------------
* One idle stage whose R channel is its own L channel.
Vidle        vdd           idle_vdd      0
Xidle        idle_0      idle_1      idle_0      idle_1      rn  idle_vdd    0  st_sstfb_1
.ic v(idle_0)=0 v(idle_1)=0

* ----------------------------------------------------------------------------
* FO4 reference
* ----------------------------------------------------------------------------
* Five sg13g2_inv_1 in a ring, each driving the next and three more. The
* count node rises by one each period and bounds the run when a ring stops.
* signoff supplies the kit's inverter, extracted from its layout unless the
* run is on the schematic.
Xfo4_0       fo4_1       fo4_0       vdd  0  sg13g2_inv_1
Xfo4_0_1     fo4_0_1     fo4_0       vdd  0  sg13g2_inv_1
Xfo4_0_2     fo4_0_2     fo4_0       vdd  0  sg13g2_inv_1
Xfo4_0_3     fo4_0_3     fo4_0       vdd  0  sg13g2_inv_1
Xfo4_1       fo4_2       fo4_1       vdd  0  sg13g2_inv_1
Xfo4_1_1     fo4_1_1     fo4_1       vdd  0  sg13g2_inv_1
Xfo4_1_2     fo4_1_2     fo4_1       vdd  0  sg13g2_inv_1
Xfo4_1_3     fo4_1_3     fo4_1       vdd  0  sg13g2_inv_1
Xfo4_2       fo4_3       fo4_2       vdd  0  sg13g2_inv_1
Xfo4_2_1     fo4_2_1     fo4_2       vdd  0  sg13g2_inv_1
Xfo4_2_2     fo4_2_2     fo4_2       vdd  0  sg13g2_inv_1
Xfo4_2_3     fo4_2_3     fo4_2       vdd  0  sg13g2_inv_1
Xfo4_3       fo4_4       fo4_3       vdd  0  sg13g2_inv_1
Xfo4_3_1     fo4_3_1     fo4_3       vdd  0  sg13g2_inv_1
Xfo4_3_2     fo4_3_2     fo4_3       vdd  0  sg13g2_inv_1
Xfo4_3_3     fo4_3_3     fo4_3       vdd  0  sg13g2_inv_1
Xfo4_4       fo4_0       fo4_4       vdd  0  sg13g2_inv_1
Xfo4_4_1     fo4_4_1     fo4_4       vdd  0  sg13g2_inv_1
Xfo4_4_2     fo4_4_2     fo4_4       vdd  0  sg13g2_inv_1
Xfo4_4_3     fo4_4_3     fo4_4       vdd  0  sg13g2_inv_1
Bfo4         0             fo4_count     I=1p*max(ddt(tanh(v(fo4_0)*{20/vdd}-10)),0)/2
Cfo4         fo4_count     0             1p
.ic v(fo4_0)=0 v(fo4_1)={vdd} v(fo4_2)=0 v(fo4_3)={vdd} v(fo4_4)=0 v(fo4_count)=0

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

let stages       = 9
let warmup       = 4
let transactions = 20
let inverters    = 5
let periods      = 10
let last         = warmup + transactions
let end          = last - 0.2
let ceiling      = 6 * last
let fo4_end      = 2 + periods

* Stop once every ring has counted its transactions, or, when a ring has
* stopped, once the reference has counted six periods for each transaction.
* A count passes last - 0.5 as its last rise crosses half the supply.
stop when v(one0_count) > $&end when v(one1_count) > $&end when v(two_count) > $&end when v(three_count) > $&end when v(four_count) > $&end
stop when v(fo4_count) > $&ceiling

* The 10 ps step is ngspice's largest and sets the accuracy. A one-token
* ring of the schematic at tt read 0.2% longer than with 2 ps, and 4.6%
* longer with 50 ps. The stops end the run long before 1 us.
tran 10p 1u

* ngspice reports a stop as 'Too many iterations without convergence' and
* 'tran simulation interrupted'. The points up to the stop stand as computed.

let supply = v(vdd)[0]
let half   = supply / 2
echo supply = $&supply
echo stages = $&stages
echo transactions = $&transactions
echo inverters = $&inverters
echo periods = $&periods

echo one0_tokens = 1
let one0_sum = v(one0_c0_0) + v(one0_c0_1)
let one0_coulombs = v(one0_charge) * 1e-12
meas tran one0_time_first when one0_sum=$&half rise=$&warmup
meas tran one0_time_last when one0_sum=$&half rise=$&last
meas tran one0_charge_first find one0_coulombs when one0_sum=$&half rise=$&warmup
meas tran one0_charge_last find one0_coulombs when one0_sum=$&half rise=$&last

echo one1_tokens = 1
let one1_sum = v(one1_c0_0) + v(one1_c0_1)
let one1_coulombs = v(one1_charge) * 1e-12
meas tran one1_time_first when one1_sum=$&half rise=$&warmup
meas tran one1_time_last when one1_sum=$&half rise=$&last
meas tran one1_charge_first find one1_coulombs when one1_sum=$&half rise=$&warmup
meas tran one1_charge_last find one1_coulombs when one1_sum=$&half rise=$&last

echo two_tokens = 2
let two_sum = v(two_c0_0) + v(two_c0_1)
let two_coulombs = v(two_charge) * 1e-12
meas tran two_time_first when two_sum=$&half rise=$&warmup
meas tran two_time_last when two_sum=$&half rise=$&last
meas tran two_charge_first find two_coulombs when two_sum=$&half rise=$&warmup
meas tran two_charge_last find two_coulombs when two_sum=$&half rise=$&last

echo three_tokens = 3
let three_sum = v(three_c0_0) + v(three_c0_1)
let three_coulombs = v(three_charge) * 1e-12
meas tran three_time_first when three_sum=$&half rise=$&warmup
meas tran three_time_last when three_sum=$&half rise=$&last
meas tran three_charge_first find three_coulombs when three_sum=$&half rise=$&warmup
meas tran three_charge_last find three_coulombs when three_sum=$&half rise=$&last

echo four_tokens = 4
let four_sum = v(four_c0_0) + v(four_c0_1)
let four_coulombs = v(four_charge) * 1e-12
meas tran four_time_first when four_sum=$&half rise=$&warmup
meas tran four_time_last when four_sum=$&half rise=$&last
meas tran four_charge_first find four_coulombs when four_sum=$&half rise=$&warmup
meas tran four_charge_last find four_coulombs when four_sum=$&half rise=$&last

meas tran idle_current avg i(vidle)
meas tran fo4_first when v(fo4_0)=$&half rise=2
meas tran fo4_last when v(fo4_0)=$&half rise=$&fo4_end

* S0 and A of stage 4 in the second pass of the token
meas tran s_fall when v(xone0_4.s0)=$&half fall=2
meas tran s_rise when v(xone0_4.s0)=$&half rise=2
meas tran a_rise when v(xone0_4.a)=$&half rise=2
meas tran a_fall when v(xone0_4.a)=$&half fall=2

wrdata channels v(one0_c0_0) v(one0_c0_1) v(one1_c0_0) v(one1_c0_1) v(two_c0_0) v(two_c0_1) v(three_c0_0) v(three_c0_1) v(four_c0_0) v(four_c0_1)
.endc

.end
