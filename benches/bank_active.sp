GableColumn slice currents for the bank table, active and idle
* ============================================================================
* bank_active.sp  Slice supply currents split by what a bank repeats
* ============================================================================
* The column is placed block by block, as cells/column.spice places it, so
* that the wordline drivers have a supply of their own: a bank repeats the
* cells and periphery 32 times and the drivers 256 times, but fires one
* driver an access. Accesses alternate write 0, read, write 1, read from
* 28.8 ns, as in the supply testbench. req then falls, and the slice idles
* with clk running from 78.8 ns on. The sequencer is the routed one, as in
* the supply testbench.

.include ../cells/bitcell.spice
.include ../cells/lumped_cells.spice
.include ../cells/precharge.spice
.include ../cells/write_driver.spice
.include ../cells/sense_amp.spice
.include ../cells/wl_driver.spice
.include ../build/sequencer/sequencer_routed.spice

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply    vdd      0 {vdd}
vsupply_wl vdd_wl   0 {vdd}
vsupply_sq vdd_seq  0 {vdd}
vrows      vdd_rows 0 {vdd}
vbench     vdd_in   0 {vdd}

* ---- Clock and inputs, 100 ps edges behind a source resistance ------------
vclk   clk_src 0 pulse(0 {vdd} 1.25n 100p 100p 1.15n 2.5n)
rclk   clk_src clk 100
vrst   rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst   rst_src rst_n 500
vreq   req_src 0 pwl(0 {vdd} 68.05n {vdd} 68.15n 0)
rreq   req_src req 500
vwr    wr_src  0 pulse({vdd} 0 8.05n 100p 100p 9.9n 20n)
rwr    wr_src  wr 500
vdin   din_src 0 pulse({vdd} 0 18.05n 100p 100p 19.9n 40n)
rdin   din_src din 500
vsel   sel_src 0 {vdd}
rsel   sel_src sel 500

* ---- Sequencer --------------------------------------------------------------
xseq clk rst_n req wr din sel dout pre_b wl_en we din_q sel_q sae dout_q vdd_seq 0 sequencer_routed

* ---- Column, cells and periphery on vdd ----------------------------------------
xcell      bl blb wl      vdd 0 0 bitcell
xrows      bl blb wl_rows vdd 0 0 lumped_cells rows=255
xprecharge bl blb pre_b vdd precharge
xwrite     bl blb din_q we vdd 0 write_driver
xsense     bl blb sae dout dout_b vdd 0 sense_amp

* ---- Wordline drivers on vdd_wl ------------------------------------------------
xwl_row0   sel_q wl_en wl      vdd_wl 0 wl_driver
xwl_rows   0     wl_en wl_rows vdd_wl 0 wl_driver $ holds the 255 unselected rows low

* ---- Other columns on the wordline, on a rail of their own -------------------------
xother rail rail wl vdd_rows 0 0 lumped_cells rows=31
rrail  rail vdd_rows 10

* ---- Loads ----------------------------------------------------------------
xload_doutb dout_b_q 0 dout_b 0 vdd_in 0 sg13g2_dfrbpq_1
xload_q     dout_load dout_q vdd_in 0 sg13g2_inv_1

.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.ic v(xrows.q)=0 v(xrows.qb)={vdd}
.ic v(xother.q)=0 v(xother.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(req) v(pre_b) v(wl_en) v(we) v(sae) v(wl) v(bl) v(blb) v(dout_q) i(vsupply) i(vsupply_wl) i(vsupply_sq)
tran 20p 128.8n
let column_current    = -i(vsupply)
let driver_current    = -i(vsupply_wl)
let sequencer_current = -i(vsupply_sq)

* the access at 68.8 ns writes 0, req is low at the next command edge, and the slice idles
meas tran level        find v(vdd)  at=1n
meas tran wl_idle_peak max v(wl)    from=80n to=128.8n
meas tran pre_b_idle   min v(pre_b) from=80n to=128.8n
if (wl_idle_peak gt 0.1*level) or (pre_b_idle lt 0.9*level)
  echo "the slice did not go idle after req fell, so no figure is printed"
else
  meas tran column_active    avg column_current    from=28.8n to=68.8n
  meas tran driver_active    avg driver_current    from=28.8n to=68.8n
  meas tran sequencer_active avg sequencer_current from=28.8n to=68.8n
  meas tran column_write_0   avg column_current    from=28.8n to=38.8n
  meas tran column_read_0    avg column_current    from=38.8n to=48.8n
  meas tran column_write_1   avg column_current    from=48.8n to=58.8n
  meas tran column_read_1    avg column_current    from=58.8n to=68.8n
  meas tran column_idle      avg column_current    from=88.8n to=128.8n
  meas tran driver_idle      avg driver_current    from=88.8n to=128.8n
  meas tran sequencer_idle   avg sequencer_current from=88.8n to=128.8n
  let column_active_ua    = column_active*1e6
  let driver_active_ua    = driver_active*1e6
  let sequencer_active_ua = sequencer_active*1e6
  let column_read_ua      = (column_read_0 + column_read_1)/2*1e6
  let column_write_ua     = (column_write_0 + column_write_1)/2*1e6
  let column_idle_ua      = column_idle*1e6
  let driver_idle_ua      = driver_idle*1e6
  let sequencer_idle_ua   = sequencer_idle*1e6
  print column_active_ua driver_active_ua sequencer_active_ua column_read_ua column_write_ua
  print column_idle_ua driver_idle_ua sequencer_idle_ua
end
.endc

.end
