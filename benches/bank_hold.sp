GableColumn slice hold currents for the bank table
* ============================================================================
* bank_hold.sp  Slice hold current split by what a bank repeats
* ============================================================================
* The sequencer is reset with clk stopped low and req low, which leaves the
* column idle with precharge off. The column is placed block by block, so
* that its two wordline drivers (row 0's and the one holding the lumped rows
* low) have a supply of their own. As in the leakage testbench, the
* operating point starts the floating bitlines where their leakage balances.
* The sequencer is the routed one, as in the supply testbench.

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

* ---- Clock stopped, reset, then held inputs -----------------------------------
vclk   clk_src 0 0
rclk   clk_src clk 100
vrst   rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst   rst_src rst_n 500
vreq   req_src 0 0
rreq   req_src req 500
vwr    wr_src  0 0
rwr    wr_src  wr 500
vdin   din_src 0 0
rdin   din_src din 500
vsel   sel_src 0 0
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

.ic v(xcell.q)={vdd} v(xcell.qb)=0
.ic v(xrows.q)=0 v(xrows.qb)={vdd}
.ic v(xother.q)=0 v(xother.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(pre_b) v(wl_en) v(we) v(sae) v(wl) v(bl) v(blb) i(vsupply) i(vsupply_wl) i(vsupply_sq)
tran 50p 40n
let column_current    = -i(vsupply)
let driver_current    = -i(vsupply_wl)
let sequencer_current = -i(vsupply_sq)

* reset must leave precharge off and every enable low
meas tran pre_b_low  min v(pre_b) from=20n to=40n
meas tran enable_top max v(wl_en) from=20n to=40n
meas tran sae_top    max v(sae)   from=20n to=40n
meas tran we_top     max v(we)    from=20n to=40n
meas tran level      find v(vdd)  at=1n
if (pre_b_low lt 0.9*level) or (enable_top gt 0.1*level) or (sae_top gt 0.1*level) or (we_top gt 0.1*level)
  echo "the sequencer did not leave the column idle after reset, so no figure is printed"
else
  meas tran column_hold    avg column_current    from=20n to=40n
  meas tran driver_hold    avg driver_current    from=20n to=40n
  meas tran sequencer_hold avg sequencer_current from=20n to=40n
  let column_hold_ua    = column_hold*1e6
  let driver_hold_ua    = driver_hold*1e6
  let sequencer_hold_ua = sequencer_hold*1e6
  print column_hold_ua driver_hold_ua sequencer_hold_ua
end
.endc

.end
