GableColumn model parameters: cell read current, row leakage and hold current
* ============================================================================
* cell.sp  Read current, unselected-row leakage and hold current
* ============================================================================
* The cell holds q low and the 255 rows hold q high, as in the column. Both
* bitlines are fed through 1 kOhm and an ammeter, so the read current is the
* rise of the bl feed across the wordline edge and the rows' leakage is the
* blb feed. The bl feed steps from vdd to 0.6 vdd while the row is on, and
* the read current at the two bitline levels gives its fall with the line.
* Cells and rows holding each value, with their bitlines at vdd and their
* wordline low, give the hold current of a cell and of a row, each the mean
* of its two states.


* ---- Supplies -------------------------------------------------------------
vsupply vdd    0 {vdd}
vbench  vdd_in 0 {vdd}
vhold   vdd_hold 0 {vdd}
vrows   vdd_rows 0 {vdd}

* ---- Read cell on the column's rows -------------------------------------------
vlevel     level 0 pwl(0 {vdd} 6n {vdd} 6.5n {0.6*vdd})
vfeed_bl   level feed_bl  0
rfeed_bl   feed_bl  bl  1k
vfeed_blb  vdd feed_blb 0
rfeed_blb  feed_blb blb 1k
xrows      bl blb 0 vdd 0 0 lumped_cells rows=255
vwl        wl_src 0 pwl(0 0 1n 0 1.1n {vdd})
xwl        wl wl_src vdd_in 0 sg13g2_buf_1
xcell      bl blb wl vdd 0 0 bitcell

* ---- Hold -----------------------------------------------------------------------
xhold_one  vdd_hold vdd_hold 0 vdd_hold 0 0 bitcell
xhold_zero vdd_hold vdd_hold 0 vdd_hold 0 0 bitcell
xrows_one  vdd_rows vdd_rows 0 vdd_rows 0 0 lumped_cells rows=255
xrows_zero vdd_rows vdd_rows 0 vdd_rows 0 0 lumped_cells rows=255

.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(bl)={vdd} v(blb)={vdd}
.ic v(xrows.q)={vdd} v(xrows.qb)=0
.ic v(xhold_one.q)={vdd} v(xhold_one.qb)=0 v(xhold_zero.q)=0 v(xhold_zero.qb)={vdd}
.ic v(xrows_one.q)={vdd} v(xrows_one.qb)=0 v(xrows_zero.q)=0 v(xrows_zero.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(wl) v(bl) v(xcell.q) v(xcell.qb) i(vfeed_bl) i(vfeed_blb) i(vhold) i(vrows)
tran 10p 11n
meas tran supply find v(vdd) at=0.2n
let half = supply/2

* the row rose and the cell held, checked before use
let t_wl = 0
meas tran t_wl   when v(wl)=$&half rise=1
meas tran q_end  find v(xcell.q)  at=10.5n
meas tran qb_end find v(xcell.qb) at=10.5n
if (t_wl le 1n) or (q_end gt half) or (qb_end lt half)
  echo "the wordline never rose or the cell flipped, so no figure is printed"
else
  let t_read = t_wl + 4n
  meas tran feed_idle find i(vfeed_bl)  at=0.9n
  meas tran feed_read find i(vfeed_bl)  at=$&t_read
  meas tran bl_read   find v(bl)        at=$&t_read
  meas tran feed_low  find i(vfeed_bl)  at=10.5n
  meas tran bl_low    find v(bl)        at=10.5n
  meas tran feed_leak find i(vfeed_blb) at=$&t_read
  meas tran hold      find i(vhold)     at=$&t_read
  meas tran hold_rows find i(vrows)     at=$&t_read

  * read current against the bitline's fall, a straight line through both
  * levels, taken at bl = vdd
  let i_high = feed_read - feed_idle
  let i_low = feed_low - feed_idle
  let g_read_us = (i_high - i_low)/(bl_read - bl_low)*1e6
  let i_read_ua = (i_high + (supply - bl_read)*g_read_us*1e-6)*1e6
  let i_leak_na = feed_leak*1e9
  let i_hold_cell_na = -hold/2*1e9
  let i_hold_row_na = -hold_rows/(2*255)*1e9
  print i_read_ua g_read_us i_leak_na i_hold_cell_na i_hold_row_na
end
.endc

.end
