* protocol_gasp: three stages of st_gasp_1 on loaded wires, reset from full
* ----------------------------------------------------------------------------
* protocol_gasp.sp      protocol bench of st_gasp_1
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply, reset and aggressor
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vrst   rst_rn 0  pwl(0 0 2n 0 2.05n {vdd})

* The aggressor's 125 ps ramps are 100 ps from 10% to 90%. Its period is
* unrelated to any stage delay, so its edges fall at many phases.
Vagg   agg    0  pulse(0 {vdd} 0.5n 125p 125p 0.825n 1.9n)

* ----------------------------------------------------------------------------
* Reset copy
* ----------------------------------------------------------------------------
* The stage under test (dut) sits between its two neighbours in a ring of
* three. Its L wire runs from rls to rlr, its R wire from rrs to rrr, and the
* wire xr from the right stage back to the left one abuts the pins. Every
* wire starts full and every A active, and RN is released at 2.05 ns.
Xreset_left  xr   rls  rg_left   rst_rn  vdd  0  st_gasp_1
Xreset_dut   rlr  rrs  rg_dut    rst_rn  vdd  0  st_gasp_1
Xreset_right rrr  xr   rg_right  rst_rn  vdd  0  st_gasp_1
.ic v(xr)=0 v(rls)=0 v(rlr)=0 v(rrs)=0 v(rrr)=0
+   v(xreset_left.a)=0 v(xreset_dut.a)=0 v(xreset_right.a)=0

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* load = 0 abuts the pins. load = 1 puts 20 fF of wire with 100 ohm in series
* on both wires of the stage under test, as a pi section with 7.5 fF to
* ground and 2.5 fF to the aggressor at each end.
Rrl    rls   rlr   {max(100*load, 0.01)}
Rrr    rrs   rrr   {max(100*load, 0.01)}

Crls   rls   0     {7.5f*load}
Crlr   rlr   0     {7.5f*load}
Crrs   rrs   0     {7.5f*load}
Crrr   rrr   0     {7.5f*load}

Carls  rls   agg   {2.5f*load}
Carlr  rlr   agg   {2.5f*load}
Carrs  rrs   agg   {2.5f*load}
Carrr  rrr   agg   {2.5f*load}

* ----------------------------------------------------------------------------
* Latch-enable loads
* ----------------------------------------------------------------------------
* Each G drives the ring bench's lumped load of a latch column: eight enable
* pins of sg13g2_dlhq_1 (2.28 fF each in the kit's typical Liberty) and 6 fF
* of Metal2 for a column of eight rows.
.param g_load = 24.3f
Cg_left  rg_left   0  {g_load}
Cg_dut   rg_dut    0  {g_load}
Cg_right rg_right  0  {g_load}

* ----------------------------------------------------------------------------
* Switching points
* ----------------------------------------------------------------------------
* A probe stage with L and R on the same swept source gives the switching
* points of the LB and RB inverters, which receive the wires. Each inverter
* drives only gates, so its DC transfer is that of the stage at rest.
Vsweep sweep 0   0
Xprobe sweep sweep probe_g vdd vdd 0 st_gasp_1

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.csparam load_value = {load}

.control
set wr_singlescale
set wr_vecnames

* The 10 ps step is ngspice's largest and sets the accuracy, as in the ring
* bench. The run covers RN low for 2 ns and the 20 ns after its release.
tran 10p 22.2n

let supply = v(vdd)[0]
echo supply = $&supply
echo load = $&load_value
echo reset_release = 2.05e-9
echo reset_window = 20e-9

wrdata waves v(agg) v(xr) v(rls) v(rlr) v(rrs) v(rrr) v(xreset_left.a) v(xreset_dut.a) v(xreset_right.a) v(rg_left) v(rg_dut) v(rg_right)

dc vsweep 0 $&supply 1m
meas dc lb_switch when v(xprobe.lb)=v(sweep)
meas dc rb_switch when v(xprobe.rb)=v(sweep)
wrdata thresholds v(xprobe.lb) v(xprobe.rb)
.endc

.end
