* protocol_sstfb: three stages of st_sstfb_1 on loaded channels, with reset
* ----------------------------------------------------------------------------
* protocol_sstfb.sp      protocol bench of st_sstfb_1
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply, reset and aggressor
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vrn    rn     0  {vdd}
Vrst   rst_rn 0  pwl(0 0 2n 0 2.05n {vdd})

* The aggressor's 125 ps ramps are 100 ps from 10% to 90%. Its period is
* unrelated to the ring's, so its edges fall at many phases of a transaction.
Vagg   agg    0  pulse(0 {vdd} 0.5n 125p 125p 0.825n 1.9n)

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
* The stage under test (dut) sits between its two neighbours in a ring of
* three. The channel from right back to left is crossed (R0 to L1, R1 to L0),
* so the one token changes value on every lap and the stage under test sees
* values 0 and 1 in turn. Its L channel runs from ls to lr, its R channel from
* rs to rr. load = 0 abuts the pins. load = 1 puts 20 fF of wire with 100 ohm
* in series on every rail of both channels of the stage under test, as a pi
* section with 7.5 fF to ground and 2.5 fF to the aggressor at each end.
.subckt main_ring vdd rn agg
Xleft        x1          x0          ls0         ls1         rn      vdd  0  st_sstfb_1
Xdut         lr0         lr1         rs0         rs1         rn      vdd  0  st_sstfb_1
Xright       rr0         rr1         x0          x1          rn      vdd  0  st_sstfb_1
.ic v(x0)={vdd} v(x1)=0 v(ls0)=0 v(ls1)=0 v(lr0)=0 v(lr1)=0
+   v(rs0)=0 v(rs1)=0 v(rr0)=0 v(rr1)=0

Rls0   ls0   lr0   {max(100*load, 0.01)}
Rls1   ls1   lr1   {max(100*load, 0.01)}
Rrs0   rs0   rr0   {max(100*load, 0.01)}
Rrs1   rs1   rr1   {max(100*load, 0.01)}

Cls0   ls0   0     {7.5f*load}
Clr0   lr0   0     {7.5f*load}
Cls1   ls1   0     {7.5f*load}
Clr1   lr1   0     {7.5f*load}
Crs0   rs0   0     {7.5f*load}
Crr0   rr0   0     {7.5f*load}
Crs1   rs1   0     {7.5f*load}
Crr1   rr1   0     {7.5f*load}

Cals0  ls0   agg   {2.5f*load}
Calr0  lr0   agg   {2.5f*load}
Cals1  ls1   agg   {2.5f*load}
Calr1  lr1   agg   {2.5f*load}
Cars0  rs0   agg   {2.5f*load}
Carr0  rr0   agg   {2.5f*load}
Cars1  rs1   agg   {2.5f*load}
Carr1  rr1   agg   {2.5f*load}
.ends main_ring

Xphase0      vdd         rn          agg         main_ring

* At the greatest load, nine further rings each take the aggressor at a
* later first edge, 0.19 ns apart, so the ten starts cover its period. An
* edge late in a pull-up's pulse, which a single start can miss, is then
* met on some ring. The rows read the least over the ten rings.
.csparam phase_count = {load > 0 ? 10 : 1}
.if (load > 0)
Vagg1  agg1   0  pulse(0 {vdd} 0.69n 125p 125p 0.825n 1.9n)
Vagg2  agg2   0  pulse(0 {vdd} 0.88n 125p 125p 0.825n 1.9n)
Vagg3  agg3   0  pulse(0 {vdd} 1.07n 125p 125p 0.825n 1.9n)
Vagg4  agg4   0  pulse(0 {vdd} 1.26n 125p 125p 0.825n 1.9n)
Vagg5  agg5   0  pulse(0 {vdd} 1.45n 125p 125p 0.825n 1.9n)
Vagg6  agg6   0  pulse(0 {vdd} 1.64n 125p 125p 0.825n 1.9n)
Vagg7  agg7   0  pulse(0 {vdd} 1.83n 125p 125p 0.825n 1.9n)
Vagg8  agg8   0  pulse(0 {vdd} 2.02n 125p 125p 0.825n 1.9n)
Vagg9  agg9   0  pulse(0 {vdd} 2.21n 125p 125p 0.825n 1.9n)
Xphase1      vdd         rn          agg1        main_ring
Xphase2      vdd         rn          agg2        main_ring
Xphase3      vdd         rn          agg3        main_ring
Xphase4      vdd         rn          agg4        main_ring
Xphase5      vdd         rn          agg5        main_ring
Xphase6      vdd         rn          agg6        main_ring
Xphase7      vdd         rn          agg7        main_ring
Xphase8      vdd         rn          agg8        main_ring
Xphase9      vdd         rn          agg9        main_ring
.endif

* Reset copy: every rail full and every state node active when RN is
* released at 2 ns.
Xreset_left  xr1         xr0         rls0        rls1        rst_rn  vdd  0  st_sstfb_1
Xreset_dut   rlr0        rlr1        rrs0        rrs1        rst_rn  vdd  0  st_sstfb_1
Xreset_right rrr0        rrr1        xr0         xr1         rst_rn  vdd  0  st_sstfb_1
.ic v(xr0)={vdd} v(xr1)={vdd} v(rls0)={vdd} v(rls1)={vdd} v(rlr0)={vdd} v(rlr1)={vdd}
+   v(rrs0)={vdd} v(rrs1)={vdd} v(rrr0)={vdd} v(rrr1)={vdd}
+   v(xreset_left.s0)=0 v(xreset_left.s1)=0 v(xreset_left.a)={vdd}
+   v(xreset_dut.s0)=0 v(xreset_dut.s1)=0 v(xreset_dut.a)={vdd}
+   v(xreset_right.s0)=0 v(xreset_right.s1)=0 v(xreset_right.a)={vdd}

* ----------------------------------------------------------------------------
* Channel loads
* ----------------------------------------------------------------------------
* The reset copy carries the same loads as the rings above.
Rrls0  rls0  rlr0  {max(100*load, 0.01)}
Rrls1  rls1  rlr1  {max(100*load, 0.01)}
Rrrs0  rrs0  rrr0  {max(100*load, 0.01)}
Rrrs1  rrs1  rrr1  {max(100*load, 0.01)}

Crls0  rls0  0     {7.5f*load}
Crlr0  rlr0  0     {7.5f*load}
Crls1  rls1  0     {7.5f*load}
Crlr1  rlr1  0     {7.5f*load}
Crrs0  rrs0  0     {7.5f*load}
Crrr0  rrr0  0     {7.5f*load}
Crrs1  rrs1  0     {7.5f*load}
Crrr1  rrr1  0     {7.5f*load}

Carls0 rls0  agg   {2.5f*load}
Carlr0 rlr0  agg   {2.5f*load}
Carls1 rls1  agg   {2.5f*load}
Carlr1 rlr1  agg   {2.5f*load}
Carrs0 rrs0  agg   {2.5f*load}
Carrr0 rrr0  agg   {2.5f*load}
Carrs1 rrs1  agg   {2.5f*load}
Carrr1 rrr1  agg   {2.5f*load}

* ----------------------------------------------------------------------------
* Thresholds
* ----------------------------------------------------------------------------
* One device of each driver's size, each swept by its gate at |Vds| = VDD,
* where drain-induced lowering gives the smaller threshold. A probe stage
* with L0 and R0 on the same swept source gives the switching points of
* INV_LO (m0) and INV_HI (k0), since each output drives only a holder gate.
Vsweep sweep 0   0
Vdn    dn    0   {vdd}
Vdp    dp    0   0
XVtn   dn    sweep  0    0    sg13_lv_nmos w=0.95u l=0.13u ng=1
XVtp   dp    sweep  vdd  vdd  sg13_lv_pmos w=1.05u l=0.13u ng=1
Xprobe sweep 0      sweep  0  vdd  vdd  0  st_sstfb_1

* ----------------------------------------------------------------------------
* Aligned aggressors
* ----------------------------------------------------------------------------
* A further copy of the three stages (pulse) carries the same channel loads,
* but each rail of its stage under test couples to an aggressor of its own.
* That aggressor falls when the rail's pull-up pulse ends and rises when the
* receiver's pull-down pulse ends, so every edge moves against the held value.
Xpulse_left  xp1         xp0         pls0        pls1        rn      vdd  0  st_sstfb_1
Xpulse_dut   plr0        plr1        prs0        prs1        rn      vdd  0  st_sstfb_1
Xpulse_right prr0        prr1        xp0         xp1         rn      vdd  0  st_sstfb_1
.ic v(xp0)={vdd} v(xp1)=0 v(pls0)=0 v(pls1)=0 v(plr0)=0 v(plr1)=0
+   v(prs0)=0 v(prs1)=0 v(prr0)=0 v(prr1)=0

Rpls0  pls0  plr0    {max(100*load, 0.01)}
Rpls1  pls1  plr1    {max(100*load, 0.01)}
Rprs0  prs0  prr0    {max(100*load, 0.01)}
Rprs1  prs1  prr1    {max(100*load, 0.01)}

Cpls0  pls0  0       {7.5f*load}
Cplr0  plr0  0       {7.5f*load}
Cpls1  pls1  0       {7.5f*load}
Cplr1  plr1  0       {7.5f*load}
Cprs0  prs0  0       {7.5f*load}
Cprr0  prr0  0       {7.5f*load}
Cprs1  prs1  0       {7.5f*load}
Cprr1  prr1  0       {7.5f*load}

Capls0 pls0  agg_l0  {2.5f*load}
Caplr0 plr0  agg_l0  {2.5f*load}
Capls1 pls1  agg_l1  {2.5f*load}
Caplr1 plr1  agg_l1  {2.5f*load}
Caprs0 prs0  agg_r0  {2.5f*load}
Caprr0 prr0  agg_r0  {2.5f*load}
Caprs1 prs1  agg_r1  {2.5f*load}
Caprr1 prr1  agg_r1  {2.5f*load}

* The trigger is built from B-sources. Two comparators sharp to 2 mV (up,
* down) find the instants when a driver gate crosses its threshold, and they
* alone set the edge times. Two state nodes settle within about 10 ps while
* the pulses are on: armed (the rail's pull-up has turned on since its last
* capture) and seen (the pull-down has turned on since that pull-up ended).
* They switch on A 50 mV clear of vtn (on, off), so that neither moves while
* the sharp comparator is changing and the aggressor keeps its full swing. A
* current into 1 pF slews the aggressor by VDD in 125 ps, 100 ps from 10% to
* 90%. The 1 pF, rather than a smaller node, keeps the ramp's corners in
* ngspice's step control, so each edge starts within a few picoseconds of
* its pulse end.
.subckt aligned_edge up_gate down_gate agg trip_up trip_down vdd
Bup     up     0  V = 0.5 + 0.5*tanh((v(trip_up) - v(up_gate))/2m)
Bdown   down   0  V = 0.5 + 0.5*tanh((v(down_gate) - v(trip_down))/2m)
Bon     on     0  V = 0.5 + 0.5*tanh((v(down_gate) - v(trip_down) - 50m)/2m)
Boff    off    0  V = 0.5 + 0.5*tanh((v(trip_down) - 50m - v(down_gate))/2m)
Barmed  0  armed  I = 0.1m*(v(up)*(1 - v(armed)) - v(seen)*v(off)*v(armed))
Bseen   0  seen   I = 0.1m*(v(on)*(1 - v(up))*(1 - v(seen)) - v(up)*v(seen))
Carmed  armed  0  1f
Cseen   seen   0  1f
Rarmed  armed  0  1T
Rseen   seen   0  1T
Btarget target 0  V = v(vdd)*(1 - v(armed)*(1 - v(up))*(1 - v(seen)*(1 - v(down))))
Bslew   0  ramp   I = 1p*v(vdd)/125p*tanh((v(target) - v(ramp))/50m)
Cramp   ramp   0  1p
Rramp   ramp   target  1G
Bagg    agg    0  V = v(ramp)
.ends aligned_edge

Xedge_l0 xpulse_left.s0 xpulse_dut.a   agg_l0 trip_up trip_down vdd aligned_edge
Xedge_l1 xpulse_left.s1 xpulse_dut.a   agg_l1 trip_up trip_down vdd aligned_edge
Xedge_r0 xpulse_dut.s0  xpulse_right.a agg_r0 trip_up trip_down vdd aligned_edge
Xedge_r1 xpulse_dut.s1  xpulse_right.a agg_r1 trip_up trip_down vdd aligned_edge

* The comparators' thresholds (VDD - vtp and vtn) are set before the run by
* a coarse sweep of the threshold devices, since the run needs them as
* voltages. The reader checks every edge against the printed thresholds.
Vtrip_up   trip_up   0  0
Vtrip_down trip_down 0  0
.csparam trigger_supply = {vdd}

.control
dc vsweep 0 $&trigger_supply 10m
let trigger_idn = -i(vdn)
let trigger_idp = i(vdp)
meas dc trigger_vtn when trigger_idn=0.731u
meas dc trigger_vtp_gate when trigger_idp=0.808u fall=1
alter vtrip_down dc = trigger_vtn
alter vtrip_up dc = trigger_vtp_gate
.endc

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
echo transactions = 6
echo reset_release = 2.05e-9
echo reset_window = 20e-9

echo phases = $&phase_count

wrdata waves v(agg) v(xphase0.ls0) v(xphase0.ls1) v(xphase0.lr0) v(xphase0.lr1) v(xphase0.rs0) v(xphase0.rs1) v(xphase0.rr0) v(xphase0.rr1) v(xphase0.xleft.s0) v(xphase0.xleft.s1) v(xphase0.xdut.a) v(xphase0.xdut.s0) v(xphase0.xdut.s1) v(xphase0.xright.a) v(rls0) v(rls1) v(rlr0) v(rlr1) v(rrs0) v(rrs1) v(rrr0) v(rrr1) v(xreset_dut.s0) v(xreset_dut.s1) v(xreset_dut.a)

* Threshold current 100 nA times W/L.
dc vsweep 0 $&supply 1m
let idn = -i(vdn)
let idp = i(vdp)
meas dc vtn when idn=0.731u
meas dc vtp_gate when idp=0.808u fall=1
meas dc inv_lo_switch when v(xprobe.m0)=v(sweep)
meas dc inv_hi_switch when v(xprobe.k0)=v(sweep)
let vtp = v(vdd)[0] - vtp_gate
echo vtp = $&vtp
wrdata thresholds idn idp v(xprobe.m0) v(xprobe.k0)
.endc

* ----------------------------------------------------------------------------
* Rail conductance
* ----------------------------------------------------------------------------
* Unit-width devices of both types at both lengths, gates on one swept node
* and sources at their supply. The lin devices sit at |Vds| = table_vds for
* the channel conductance, the off devices at |Vds| = VDD for the leakage.
* At 10 mV the table stays within a few percent of the small-signal
* conductance, which 50 mV understates in weak inversion.
* floats.tcl takes the widths from the cell's size table and stops when
* table_long differs from its l_hold.
.param table_vds = 10m
.param table_long = 0.40
.csparam table_vds_value = {table_vds}
.csparam table_long_value = {table_long}

Vtable       table        0  0
Vlin_n_short lin_n_short  0  {table_vds}
Vlin_n_long  lin_n_long   0  {table_vds}
Vlin_p_short lin_p_short  0  {vdd - table_vds}
Vlin_p_long  lin_p_long   0  {vdd - table_vds}
Voff_n_short off_n_short  0  {vdd}
Voff_n_long  off_n_long   0  {vdd}
Voff_p_short off_p_short  0  0
Voff_p_long  off_p_long   0  0

Xlin_n_short lin_n_short  table  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
Xlin_n_long  lin_n_long   table  0    0    sg13_lv_nmos w=1u l={table_long * 1e-6} ng=1
Xlin_p_short lin_p_short  table  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
Xlin_p_long  lin_p_long   table  vdd  vdd  sg13_lv_pmos w=1u l={table_long * 1e-6} ng=1
Xoff_n_short off_n_short  table  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
Xoff_n_long  off_n_long   table  0    0    sg13_lv_nmos w=1u l={table_long * 1e-6} ng=1
Xoff_p_short off_p_short  table  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
Xoff_p_long  off_p_long   table  vdd  vdd  sg13_lv_pmos w=1u l={table_long * 1e-6} ng=1

* This block runs after the one above, whose last plot is its DC sweep, so
* it returns to the transient first.
.control
setplot tran1
echo table_vds = $&table_vds_value
echo table_long = $&table_long_value
wrdata gates v(xphase0.xleft.s0) v(xphase0.xleft.s1) v(xphase0.xleft.k0) v(xphase0.xleft.k1) v(xphase0.xleft.m0) v(xphase0.xleft.m1) v(xphase0.xleft.a) v(xphase0.xleft.rst) v(xphase0.xdut.s0) v(xphase0.xdut.s1) v(xphase0.xdut.k0) v(xphase0.xdut.k1) v(xphase0.xdut.m0) v(xphase0.xdut.m1) v(xphase0.xdut.a) v(xphase0.xdut.rst) v(xphase0.xright.s0) v(xphase0.xright.s1) v(xphase0.xright.k0) v(xphase0.xright.k1) v(xphase0.xright.m0) v(xphase0.xright.m1) v(xphase0.xright.a) v(xphase0.xright.rst)

* the nine further rings of the greatest load, one file each
if phase_count > 1
  foreach phase 1 2 3 4 5 6 7 8 9
    wrdata waves_{$phase} v(xphase{$phase}.ls0) v(xphase{$phase}.ls1) v(xphase{$phase}.lr0) v(xphase{$phase}.lr1) v(xphase{$phase}.rs0) v(xphase{$phase}.rs1) v(xphase{$phase}.rr0) v(xphase{$phase}.rr1) v(xphase{$phase}.xleft.s0) v(xphase{$phase}.xleft.s1) v(xphase{$phase}.xdut.a) v(xphase{$phase}.xdut.s0) v(xphase{$phase}.xdut.s1) v(xphase{$phase}.xright.a)
    wrdata gates_{$phase} v(xphase{$phase}.xleft.s0) v(xphase{$phase}.xleft.s1) v(xphase{$phase}.xleft.k0) v(xphase{$phase}.xleft.k1) v(xphase{$phase}.xleft.m0) v(xphase{$phase}.xleft.m1) v(xphase{$phase}.xleft.a) v(xphase{$phase}.xleft.rst) v(xphase{$phase}.xdut.s0) v(xphase{$phase}.xdut.s1) v(xphase{$phase}.xdut.k0) v(xphase{$phase}.xdut.k1) v(xphase{$phase}.xdut.m0) v(xphase{$phase}.xdut.m1) v(xphase{$phase}.xdut.a) v(xphase{$phase}.xdut.rst) v(xphase{$phase}.xright.s0) v(xphase{$phase}.xright.s1) v(xphase{$phase}.xright.k0) v(xphase{$phase}.xright.k1) v(xphase{$phase}.xright.m0) v(xphase{$phase}.xright.m1) v(xphase{$phase}.xright.a) v(xphase{$phase}.xright.rst)
  end
end

* Conductance in S and leakage in A, each per um of width.
dc vtable 0 $&supply 5m
let n_short     = -i(vlin_n_short) / table_vds_value
let n_long      = -i(vlin_n_long) / table_vds_value
let p_short     = i(vlin_p_short) / table_vds_value
let p_long      = i(vlin_p_long) / table_vds_value
let n_short_off = -i(voff_n_short)
let n_long_off  = -i(voff_n_long)
let p_short_off = i(voff_p_short)
let p_long_off  = i(voff_p_long)
wrdata tables n_short n_long p_short p_long n_short_off n_long_off p_short_off p_long_off
.endc

* ----------------------------------------------------------------------------
* Aligned waveforms
* ----------------------------------------------------------------------------
.control
setplot tran1
wrdata aligned v(agg_l0) v(agg_l1) v(agg_r0) v(agg_r1) v(pls0) v(pls1) v(plr0) v(plr1) v(prs0) v(prs1) v(prr0) v(prr1) v(xpulse_left.s0) v(xpulse_left.s1) v(xpulse_dut.a) v(xpulse_dut.s0) v(xpulse_dut.s1) v(xpulse_right.a)
.endc

.end
