GableColumn wordline rise with 32 columns on the wordline, driver alone
* ============================================================================
* wl_rise.sp  Wordline 10-90% rise
* ============================================================================
* The wordline carries the access gates of 32 cells, whose bitlines and
* supply sit on a rail of their own. lumped_cells brings the wordline wire of
* the drawn array, 1.19 fF a cell, without its resistance, which the array's
* own row wl_far_rise holds. sel is set before wl_en rises, as in P0.

.include ../cells/lumped_cells.spice

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply vdd      0 {vdd}
vbench  vdd_in   0 {vdd}
vrows   vdd_rows 0 {vdd}

* ---- Controls ---------------------------------------------------------------
vwl_en  wl_en_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
xwl_en  wl_en wl_en_src vdd_in 0 sg13g2_buf_1
vsel    sel_src 0 {vdd}
rsel    sel_src sel 500

* ---- Driver and wordline load -------------------------------------------------
xdut    sel wl_en wl vdd 0 wl_driver
xcols   rail rail wl vdd_rows 0 0 lumped_cells rows=32
rrail   rail vdd_rows 10

.ic v(xcols.q)=0 v(xcols.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(wl_en) v(wl) v(xdut.wl_b)
tran 5p 3n
meas tran supply find v(vdd) at=0.2n
let low  = 0.1*supply
let high = 0.9*supply

* wordline edges, checked before use
let t_low  = 0
let t_high = 0
meas tran t_low  when v(wl)=$&low  rise=1
meas tran t_high when v(wl)=$&high rise=1
if (t_low le 0.5n) or (t_high le t_low)
  echo "the wordline never rose, so no figure is printed"
else
  let rise_ps = (t_high - t_low)*1e12
  print rise_ps
end
wrdata wl_rise.txt v(wl_en) v(xdut.wl_b) v(wl)
.endc

.end
