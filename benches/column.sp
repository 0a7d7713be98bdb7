GableColumn column testbench: idle read, write, opposite write, read
* ============================================================================
* column.sp  Whole slice with the mapped sequencer, two passes
* ============================================================================
* Each pass first reads row 0 straight out of idle, with the bitline that must
* stay high discharged, as a long idle with precharge off can leave it. It then
* writes value to row 0, writes the opposite value to another row (sel low) so
* that the bitlines hold the worst residue, and reads row 0 again. The real and
* the lumped cells start opposite to value, so a write that never flips the
* cell is counted. The command of each access is taken at the falling clk edge
* in P3 before it, and the inputs change 0.5 ns after that edge. The run
* ends one phase after the last read's P3 edge, so that its sae falls inside.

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
* Accesses start at 8.8, 18.8, 28.8 and 38.8 ns: read, write, other-row write, read.
vclk   clk_src   0 pulse(0 {vdd} 1.25n 100p 100p 1.15n 2.5n)
rclk   clk_src   clk 100
vrst   rst_src   0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst   rst_src   rst_n 500
vreq   req_src   0 {vdd}
rreq   req_src   req 500
vwr    wr_src    0 pwl(0 0 8.05n 0 8.15n {vdd} 28.05n {vdd} 28.15n 0)
rwr    wr_src    wr 500
vdin   din_src   0 pwl(0 {vdd*value} 18.05n {vdd*value} 18.15n {vdd*(1-value)})
rdin   din_src   din 500
vsel   sel_src   0 pwl(0 {vdd} 18.05n {vdd} 18.15n 0 28.05n 0 28.15n {vdd})
rsel   sel_src   sel 500

* ---- Slice ------------------------------------------------------------------
xseq clk rst_n req wr din sel dout pre_b wl_en we din_q sel_q sae dout_q vdd_seq 0 sequencer
xcol pre_b wl_en sel_q we din_q sae dout dout_b bl blb wl vdd 0 column

* other columns on the wordline, on a rail of their own
xother rail rail wl vdd_rows 0 0 lumped_cells rows=31
rrail  rail vdd_rows 10

* ---- Loads ----------------------------------------------------------------
xload_doutb dout_b_q 0 dout_b 0 vdd_in 0 sg13g2_dfrbpq_1 $ matches the sequencer's dout flip-flop
xload_q     dout_load dout_q vdd_in 0 sg13g2_inv_1

* ---- Initial state ----------------------------------------------------------
* Row 0 holds the opposite of value. The bitline that stays high when it is
* read starts at 0 V.
.ic v(xcol.xcell.q)={vdd*(1-value)} v(xcol.xcell.qb)={vdd*value}
.ic v(xcol.xrows.q)={vdd*(1-value)} v(xcol.xrows.qb)={vdd*value}
.ic v(xother.q)=0 v(xother.qb)={vdd}
.ic v(bl)={vdd*value} v(blb)={vdd*(1-value)}

.control
set num_threads=1
set errors = 0
set access_worst = 0
set split_worst = 1e9
set margin_worst = 1e9
set arrival_worst = 0
set release_worst = 1e9
set missing = 0
save v(vdd) v(clk) v(xcol.xcell.q) v(dout_q) v(xseq.read_clk) v(wl) v(sae) v(dout) v(dout_b) v(bl) v(blb)

foreach value 1 0
  alterparam value = $value
  reset
  tran 20p 50n

  * ---- Stored value and read data -------------------------------------------
  meas tran supply     find v(vdd)            at=2n
  meas tran q_before   find v(xcol.xcell.q)   at=8n
  meas tran q_idle     find v(xcol.xcell.q)   at=18.5n
  meas tran data_idle  find v(dout_q)         at=18.5n
  meas tran q_written  find v(xcol.xcell.q)   at=28.5n
  meas tran q_held     find v(xcol.xcell.q)   at=38.5n
  meas tran q_read     find v(xcol.xcell.q)   at=47.3n
  meas tran data_read  find v(dout_q)         at=47.3n
  let half = supply/2
  let expect = $value
  let wrong = ((q_before gt half) ne (1 - expect)) + ((q_idle gt half) ne (1 - expect)) + ((data_idle gt half) ne (1 - expect)) + ((q_written gt half) ne expect) + ((q_held gt half) ne expect) + ((q_read gt half) ne expect) + ((data_read gt half) ne expect)
  let errors_sum = $errors + wrong
  set errors = "$&errors_sum"

  * ---- Read edges, which may be absent ---------------------------------------
  * Read 1 reads 1 - value out of idle, read 2 reads value.
  foreach read 1 2
    if $read eq 1
      let start = 8.8e-9
      let stored = 1 - expect
    else
      let start = 38.8e-9
      let stored = expect
    end
    let t_wl = 1
    let t_sae = 1
    let t_sae_off = 1
    let t_dout = 1
    let t_dout_b = 1
    let t_capture = 1
    meas tran t_wl      when v(wl)=$&half     rise=1 from=$&start
    meas tran t_sae     when v(sae)=$&half    rise=1 from=$&start
    meas tran t_sae_off when v(sae)=$&half    fall=1 from=$&start
    meas tran t_dout    when v(dout)=$&half   rise=1 from=$&start
    meas tran t_dout_b  when v(dout_b)=$&half rise=1 from=$&start
    let t_out = t_dout
    if t_dout_b lt t_dout
      let t_out = t_dout_b
    end

    * a read must move exactly one output, the one of its value
    let other_moved = stored*(t_dout_b lt t_sae_off) + (1 - stored)*(t_dout lt t_sae_off)
    let errors_sum = $errors + other_moved
    set errors = "$&errors_sum"

    * dout_q's clock, which must rise between sae's edges
    meas tran t_capture when v(xseq.read_clk)=$&half rise=1 from=$&t_sae

    if (t_wl ge 1) or (t_sae ge 1) or (t_sae_off ge 1) or (t_out ge t_sae_off) or (t_out le t_wl) or (t_capture ge t_sae_off)
      set missing = 1
    else
      meas tran bl_at_sae  find v(bl)  at=$&t_sae
      meas tran blb_at_sae find v(blb) at=$&t_sae
      let split = bl_at_sae - blb_at_sae
      let access_ns = (t_out - t_wl)*1e9
      let split_mv = (2*stored - 1)*split*1000
      if $read eq 1
        set window_1_on = "$&t_sae"
        set window_1_off = "$&t_sae_off"
      else
        set window_2_on = "$&t_sae"
        set window_2_off = "$&t_sae_off"
      end

      * the column's own speed: wl at half supply to a 100 mV split
      let t_split_100 = 1
      let split_now = (2*stored - 1)*(v(bl) - v(blb))
      meas tran t_split_100 when split_now=0.1 rise=1 from=$&t_wl

      * capture margin, from the later output that crossed inside the read
      let t_late = t_out
      if (t_dout lt t_sae_off) and (t_dout_b lt t_sae_off)
        let t_late = t_dout
        if t_dout_b gt t_dout
          let t_late = t_dout_b
        end
      end
      let margin_ns = (t_capture - t_late)*1e9

      * dout's arrival after the P2 edge at the clk port, for the sequencer's
      * timing constraints
      let t_clk = 1
      let clk_from = t_sae - 1e-9
      meas tran t_clk when v(clk)=$&half rise=1 from=$&clk_from
      let arrival_ns = (t_late - t_clk)*1e9

      * and its release after the P3 edge, when sae falls
      let t_dout_fall = 1
      let t_dout_b_fall = 1
      meas tran t_dout_fall   when v(dout)=$&half   fall=1 from=$&t_capture
      meas tran t_dout_b_fall when v(dout_b)=$&half fall=1 from=$&t_capture
      let t_release = t_dout_fall
      if t_dout_b_fall lt t_dout_fall
        let t_release = t_dout_b_fall
      end
      let release_ns = (t_release - t_clk - 2.5e-9)*1e9
      let capture_edges = (t_clk lt t_sae) and (t_release lt 1) and (t_release gt t_sae_off)

      echo "read_{$value}_{$read}_access_ns = $&access_ns"
      echo "read_{$value}_{$read}_split_mv = $&split_mv"
      if t_split_100 lt 1
        let split_time_ns = (t_split_100 - t_wl)*1e9
        echo "read_{$value}_{$read}_split_100mv_ns = $&split_time_ns"
      else
        echo "read {$value} {$read}: the split never reached 100 mV, so no split time is printed"
      end
      if access_ns gt $access_worst
        set access_worst = "$&access_ns"
      end
      if split_mv lt $split_worst
        set split_worst = "$&split_mv"
      end
      if capture_edges
        echo "read_{$value}_{$read}_capture_margin_ns = $&margin_ns"
        echo "read_{$value}_{$read}_dout_arrival_ns = $&arrival_ns"
        echo "read_{$value}_{$read}_dout_release_ns = $&release_ns"
        if margin_ns lt $margin_worst
          set margin_worst = "$&margin_ns"
        end
        if arrival_ns gt $arrival_worst
          set arrival_worst = "$&arrival_ns"
        end
        if release_ns lt $release_worst
          set release_worst = "$&release_ns"
        end
      else
        set missing = 1
        echo "read {$value} {$read}: the P2 clk edge or the output's fall is missing"
      end
    end
  end

  * ---- Outputs outside the read windows -------------------------------------
  * Each read window runs from sae rising to 0.5 ns after sae falls. Both
  * outputs must stay below half supply everywhere else.
  if $missing eq 0
    let edge_1 = $window_1_on
    let edge_2 = $window_1_off + 0.5e-9
    let edge_3 = $window_2_on
    let edge_4 = $window_2_off + 0.5e-9
    meas tran dout_idle_1   max v(dout)   from=1n        to=$&edge_1
    meas tran dout_b_idle_1 max v(dout_b) from=1n        to=$&edge_1
    meas tran dout_idle_2   max v(dout)   from=$&edge_2  to=$&edge_3
    meas tran dout_b_idle_2 max v(dout_b) from=$&edge_2  to=$&edge_3
    meas tran dout_idle_3   max v(dout)   from=$&edge_4  to=50n
    meas tran dout_b_idle_3 max v(dout_b) from=$&edge_4  to=50n
    let outside = dout_idle_1
    foreach level dout_b_idle_1 dout_idle_2 dout_b_idle_2 dout_idle_3 dout_b_idle_3
      if $level gt outside
        let outside = $level
      end
    end
    let outside_mv = outside*1000
    echo "output_outside_read_{$value}_mv = $&outside_mv"
    let errors_sum = $errors + (outside gt half)
    set errors = "$&errors_sum"
  end
end

echo "errors = $errors"
if $missing eq 0
  echo "read_access_ns = $access_worst"
  echo "split_mv = $split_worst"
  echo "capture_margin_ns = $margin_worst"
  echo "dout_arrival_ns = $arrival_worst"
  echo "dout_release_ns = $release_worst"
else
  echo "A read edge is missing, so read access, split and capture margin are not printed"
end
.endc

.end
