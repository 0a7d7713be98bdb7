GableColumn bitcell read current into a bitline held near vdd, cell alone
* ============================================================================
* bitcell_read.sp  Read current of one cell
* ============================================================================
* The cell holds q low. Both bitlines are fed from vdd through 1 kOhm and
* carry the other 255 rows of the column, which hold q high. The read
* current is the rise in the bl feed current from before the wordline edge
* to 4 ns after it, when the bitline has settled.

.include ../cells/lumped_cells.spice

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply vdd    0 {vdd}
vbench  vdd_in 0 {vdd}

* ---- Bitline feed and column load -----------------------------------------------
rfeed_bl  vdd bl  1k
rfeed_blb vdd blb 1k
xrows     bl blb 0 vdd 0 0 lumped_cells rows=255

* ---- Wordline from a kit buffer ---------------------------------------------------
vwl     wl_src 0 pwl(0 0 1n 0 1.1n {vdd})
xwl     wl wl_src vdd_in 0 sg13g2_buf_1

* ---- Cell ----------------------------------------------------------------------
xdut    bl blb wl vdd 0 0 bitcell

.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(bl)={vdd} v(blb)={vdd}
.ic v(xrows.q)={vdd} v(xrows.qb)=0

.control
set num_threads=1
save v(vdd) v(wl) v(bl) v(blb) v(xdut.q) v(xdut.qb)
tran 10p 6n
meas tran supply find v(vdd) at=0.2n
let half = supply/2

* wordline edge and held state, checked before use
let t_wl = 0
meas tran t_wl when v(wl)=$&half rise=1
meas tran q_end  find v(xdut.q)  at=5.5n
meas tran qb_end find v(xdut.qb) at=5.5n
if (t_wl le 1n) or (q_end gt half) or (qb_end lt half)
  echo "the wordline never rose or the cell flipped, so no figure is printed"
else
  let t_read = t_wl + 4n
  let feed_ohm = @rfeed_bl[r]
  let feed_ua = (v(vdd) - v(bl))/feed_ohm*1e6
  meas tran idle_ua find feed_ua at=0.9n
  meas tran on_ua   find feed_ua at=$&t_read
  let read_ua = on_ua - idle_ua
  print read_ua
end
wrdata bitcell_read.txt v(wl) v(bl) v(blb) v(xdut.q) v(xdut.qb)
.endc

.end
