GableColumn supply current at 100 MHz, alternating write and read
* ============================================================================
* supply.sp  Average vdd and vdd_seq current, write and read
* ============================================================================
* Accesses alternate write 1, read, write 0, read, from 8.8 ns on. The average
* is taken over four whole accesses after two accesses of settling. Inputs
* change 0.5 ns after the falling clk edge in P3 that takes them. The
* sequencer is the routed one, with the wire capacitance of the flow's
* extraction on every net.

.include ../cells/column.spice
.include ../build/sequencer/sequencer_routed.spice

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply    vdd      0 {vdd}
vsupply_sq vdd_seq  0 {vdd}
vrows      vdd_rows 0 {vdd}
vbench     vdd_in   0 {vdd}

* ---- Clock and inputs, 100 ps edges behind a source resistance ------------
vclk   clk_src 0 pulse(0 {vdd} 1.25n 100p 100p 1.15n 2.5n)
rclk   clk_src clk 100
vrst   rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst   rst_src rst_n 500
vreq   req_src 0 {vdd}
rreq   req_src req 500
vwr    wr_src  0 pulse({vdd} 0 8.05n 100p 100p 9.9n 20n)
rwr    wr_src  wr 500
vdin   din_src 0 pulse({vdd} 0 18.05n 100p 100p 19.9n 40n)
rdin   din_src din 500
vsel   sel_src 0 {vdd}
rsel   sel_src sel 500

* ---- Slice ------------------------------------------------------------------
xseq clk rst_n req wr din sel dout pre_b wl_en we din_q sel_q sae dout_q vdd_seq 0 sequencer_routed
xcol pre_b wl_en sel_q we din_q sae dout dout_b bl blb wl vdd 0 column
xother rail rail wl vdd_rows 0 0 lumped_cells rows=31
rrail  rail vdd_rows 10

* ---- Loads ----------------------------------------------------------------
xload_doutb dout_b_q 0 dout_b 0 vdd_in 0 sg13g2_dfrbpq_1
xload_q     dout_load dout_q vdd_in 0 sg13g2_inv_1

.ic v(xcol.xcell.q)=0 v(xcol.xcell.qb)={vdd}
.ic v(xcol.xrows.q)=0 v(xcol.xrows.qb)={vdd}
.ic v(xother.q)=0 v(xother.qb)={vdd}

.control
set num_threads=1
tran 20p 68.8n
let column_current = -i(vsupply)
let sequencer_current = -i(vsupply_sq)
meas tran column_avg    avg column_current    from=28.8n to=68.8n
meas tran sequencer_avg avg sequencer_current from=28.8n to=68.8n
let column_ua = column_avg*1e6
let sequencer_ua = sequencer_avg*1e6
let supply_ua = column_ua + sequencer_ua
echo "column_ua = $&column_ua"
echo "sequencer_ua = $&sequencer_ua"
echo "supply_ua = $&supply_ua"
.endc

.end
