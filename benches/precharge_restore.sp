GableColumn precharge restore of a fully written bitline pair, block alone
* ============================================================================
* precharge_restore.sp  Precharge restore on the column's bitline load
* ============================================================================
* The write left bl at 0 V and blb at supply. The 256 rows hold the value
* opposite to that write, so their access leakage pulls on blb through the
* whole restore. The restore is read 2.5 ns after pre_b crosses half supply.

.include ../cells/lumped_cells.spice

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply vdd    0 {vdd}
vbench  vdd_in 0 {vdd}

* ---- Precharge enable from a kit buffer -------------------------------------
vpre    pre_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xpre    pre_b pre_src vdd_in 0 sg13g2_buf_1

* ---- Block and bitline load ------------------------------------------------
xdut  bl blb pre_b vdd precharge
xrows bl blb 0 vdd 0 0 lumped_cells rows=256

.ic v(bl)=0 v(blb)={vdd}
.ic v(xrows.q)={vdd} v(xrows.qb)=0

.control
set num_threads=1
save v(vdd) v(pre_b) v(bl) v(blb)
tran 10p 5n
meas tran supply find v(vdd) at=0.2n
let half = supply/2

* pre_b edge, checked before use
let t_pre = 0
meas tran t_pre when v(pre_b)=$&half fall=1
if t_pre le 0.5n
  echo "pre_b never fell, so no figure is printed"
else
  let t_restored = t_pre + 2.5n
  let gap_bl  = (v(vdd) - v(bl))*1000
  let gap_blb = (v(vdd) - v(blb))*1000
  meas tran gap_bl_end  find gap_bl  at=$&t_restored
  meas tran gap_blb_end find gap_blb at=$&t_restored
  let restore_mv = gap_bl_end
  if gap_blb_end gt gap_bl_end
    let restore_mv = gap_blb_end
  end
  print restore_mv
end
wrdata precharge_restore.txt v(pre_b) v(bl) v(blb)
.endc

.end
