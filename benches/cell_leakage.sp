GableColumn hold leakage of sampled cells against the nominal cell
* ============================================================================
* cell_leakage.sp  Mean cell leakage under mismatch
* ============================================================================
* Two real cells, one holding 1 and one 0, take this sample's mismatch. A
* thousand lumped rows stand for the nominal cell, because the kit shrinks
* their threshold spread by sqrt(1000). Every terminal of a cell has a source
* of its own, so the cell's current is the sum of what vdd and both bitlines
* feed it. The bitlines sit at vdd, as after precharge.

.include ../cells/lumped_cells.spice

.param vdd=1.2
.param rows=1000
.csparam rows_count=1000

* ---- Supplies, one set a cell ----------------------------------------------
vone_vdd   one_vdd   0 {vdd}
vone_bl    one_bl    0 {vdd}
vone_blb   one_blb   0 {vdd}
vzero_vdd  zero_vdd  0 {vdd}
vzero_bl   zero_bl   0 {vdd}
vzero_blb  zero_blb  0 {vdd}
vrows_vdd  rows_vdd  0 {vdd}
vrows_bl   rows_bl   0 {vdd}
vrows_blb  rows_blb  0 {vdd}
vnom_vdd   nom_vdd   0 {vdd}
vnom_bl    nom_bl    0 {vdd}
vnom_blb   nom_blb   0 {vdd}

* ---- Wordlines held low through a source resistance --------------------------------
vwl   wl_src 0 0
rwl   wl_src wl 500

* ---- Cells -------------------------------------------------------------------------
* lumped_cells carries the mean leakage factor, which xnominal takes away.
xone      one_bl  one_blb  wl one_vdd  0 0 bitcell
xzero     zero_bl zero_blb wl zero_vdd 0 0 bitcell
xrows     rows_bl rows_blb wl rows_vdd 0 0 lumped_cells rows={rows}
xnominal  nom_bl  nom_blb  wl nom_vdd  0 0 lumped_cells rows={rows} leak=1

.ic v(xone.q)={vdd}  v(xone.qb)=0
.ic v(xzero.q)=0     v(xzero.qb)={vdd}
.ic v(xrows.q)={vdd} v(xrows.qb)=0
.ic v(xnominal.q)={vdd} v(xnominal.qb)=0

.control
set num_threads=1
tran 20p 6n

* ---- Held values, checked before use -----------------------------------------------
meas tran supply   find v(one_vdd)   at=1n
meas tran one_q    find v(xone.q)    at=5.9n
meas tran zero_q   find v(xzero.q)   at=5.9n
meas tran rows_q   find v(xrows.q)   at=5.9n
meas tran nom_q    find v(xnominal.q) at=5.9n
let half = supply/2
if (one_q lt half) or (zero_q gt half) or (rows_q lt half) or (nom_q lt half)
  echo "a cell lost its value in hold, so no figure is printed"
else

  * ---- Currents after settling ------------------------------------------------------
  let one_total  = -i(vone_vdd)  - i(vone_bl)  - i(vone_blb)
  let zero_total = -i(vzero_vdd) - i(vzero_bl) - i(vzero_blb)
  let rows_total = -i(vrows_vdd) - i(vrows_bl) - i(vrows_blb)
  let nom_total  = -i(vnom_vdd)  - i(vnom_bl)  - i(vnom_blb)
  meas tran one_a  avg one_total  from=3n to=6n
  meas tran zero_a avg zero_total from=3n to=6n
  meas tran rows_a avg rows_total from=3n to=6n
  meas tran nom_a  avg nom_total  from=3n to=6n
  let cell_pa    = (one_a + zero_a)/2*1e12
  let nominal_pa = nom_a/rows_count*1e12
  let carried_pa = rows_a/rows_count*1e12

  * ratio is the sample against the nominal cell, cover against what
  * lumped_cells carries for each row
  let ratio = cell_pa/nominal_pa
  let cover = cell_pa/carried_pa
  print cell_pa
  print nominal_pa
  print carried_pa
  print ratio
  print cover
end
.endc

.end
