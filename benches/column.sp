GableColumn column testbench: write, hold, opposite write, read
* ============================================================================
* column.sp  Whole slice with the mapped sequencer, two passes
* ============================================================================
* Each pass writes value to row 0, writes the opposite value to another row
* (sel low) so that the bitlines hold the worst residue, then reads row 0.
* Both the real and the lumped cells start opposite to value, so a write that
* never flips the cell is counted.

.include ../cells/column.spice
.include ../build/sequencer/sequencer.spice

.param vdd=1.2
.param value=1

* ---- Supplies -------------------------------------------------------------
vsupply    vdd      0 {vdd}
vsupply_sq vdd_seq  0 {vdd}
vbench     vdd_in   0 {vdd}
vrows      vdd_rows 0 {vdd}

* ---- Clock and inputs, 100 ps edges behind a source resistance ------------
vclk   clk_src   0 pulse(0 {vdd} 1.25n 100p 100p 1.15n 2.5n)
rclk   clk_src   clk 100
vrst   rst_src   0 pwl(0 0 4.4n 0 4.5n {vdd})
rrst   rst_src   rst_n 500
vreq   req_src   0 pwl(0 {vdd} 25.5n {vdd} 25.6n 0)
rreq   req_src   req 500
vwr    wr_src    0 pwl(0 {vdd} 15.5n {vdd} 15.6n 0)
rwr    wr_src    wr 500
vdin   din_src   0 pwl(0 {vdd*value} 5.5n {vdd*value} 5.6n {vdd*(1-value)})
rdin   din_src   din 500
vsel   sel_src   0 pwl(0 {vdd} 5.5n {vdd} 5.6n 0 15.5n 0 15.6n {vdd})
rsel   sel_src   sel 500

* ---- Slice ------------------------------------------------------------------
xseq clk rst_n req wr din sel dout pre_b wl_en we din_q sel_q sae dout_q vdd_seq 0 sequencer
xcol pre_b wl_en sel_q we din_q sae dout dout_b bl blb wl vdd 0 column

* other columns on the wordline, on a rail of their own
xother rail rail wl vdd_rows 0 lumped_cells rows=31
rrail  rail vdd_rows 10

* ---- Loads ----------------------------------------------------------------
xload_doutb dout_b_q 0 dout_b 0 vdd_in 0 sg13g2_dfrbpq_1 $ matches the sequencer's dout flip-flop
xload_q     dout_load dout_q vdd_in 0 sg13g2_inv_1

.ic v(xcol.xcell.q)={vdd*(1-value)} v(xcol.xcell.qb)={vdd*value}
.ic v(xcol.xrows.q)={vdd*(1-value)} v(xcol.xrows.qb)={vdd*value}
.ic v(xother.q)=0 v(xother.qb)={vdd}

.control
set num_threads=1
set errors = 0
set access_worst = 0
set split_worst = 1e9
set missing = 0
save v(vdd) v(xcol.xcell.q) v(dout_q) v(wl) v(sae) v(dout) v(dout_b) v(bl) v(blb)

foreach value 1 0
  alterparam value = $value
  reset
  tran 5p 34n

  * stored value and read data
  meas tran supply     find v(vdd)            at=2n
  meas tran q_before   find v(xcol.xcell.q)   at=6n
  meas tran q_written  find v(xcol.xcell.q)   at=13.5n
  meas tran q_held     find v(xcol.xcell.q)   at=23.5n
  meas tran q_read     find v(xcol.xcell.q)   at=33.5n
  meas tran data_read  find v(dout_q)         at=33.5n
  let half = supply/2
  let expect = $value
  let wrong = ((q_before gt half) ne (1 - expect)) + ((q_written gt half) ne expect) + ((q_held gt half) ne expect) + ((q_read gt half) ne expect) + ((data_read gt half) ne expect)
  let errors_sum = $errors + wrong
  set errors = "$&errors_sum"

  * read edges, which may be absent
  let t_wl = 1
  let t_sae = 1
  let t_dout = 1
  let t_dout_b = 1
  meas tran t_wl     when v(wl)=$&half     rise=1 from=26n
  meas tran t_sae    when v(sae)=$&half    rise=1 from=26n
  meas tran t_dout   when v(dout)=$&half   rise=1 from=26n
  meas tran t_dout_b when v(dout_b)=$&half rise=1 from=26n
  let t_out = t_dout
  if t_dout_b lt t_dout
    let t_out = t_dout_b
  end

  * a read must move exactly one output, the one of its value
  let other_moved = expect*(t_dout_b lt 1) + (1 - expect)*(t_dout lt 1)
  let errors_sum = $errors + other_moved
  set errors = "$&errors_sum"

  if (t_wl ge 1) or (t_sae ge 1) or (t_out ge 1) or (t_out le t_wl)
    set missing = 1
  else
    meas tran bl_at_sae  find v(bl)  at=$&t_sae
    meas tran blb_at_sae find v(blb) at=$&t_sae
    let split = bl_at_sae - blb_at_sae
    let access_ns = (t_out - t_wl)*1e9
    let split_mv = (2*expect - 1)*split*1000
    echo "read_access_{$value}_ns = $&access_ns"
    echo "split_{$value}_mv = $&split_mv"
    if access_ns gt $access_worst
      set access_worst = "$&access_ns"
    end
    if split_mv lt $split_worst
      set split_worst = "$&split_mv"
    end
  end
end

echo "errors = $errors"
if $missing eq 0
  echo "read_access_ns = $access_worst"
  echo "split_mv = $split_worst"
else
  echo "A read edge is missing, so read access and split are not printed"
end
.endc

.end
