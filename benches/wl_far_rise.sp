GableColumn far-end wordline rise of the drawn 32 x 16 array
* ============================================================================
* wl_far_rise.sp  Far-end wordline 10-90% rise, array with wire resistance
* ============================================================================
* Every cell starts holding 0 by initial condition, with the bitlines
* precharged, row 7 selected and wl_en low, as at the end of P0. The
* precharge then turns off and wl_en rises, as at the start of P1. Each
* bitline carries the rest of a 256-row column below the array: 240 lumped
* rows and the precharge. The write driver and sense amplifier add only
* junction capacitance to a bitline, which does not reach the wordline: with
* them the far-end rise at ss, 105 C was the same within 0.1 ps, and the run
* took 60% longer.
*
* The extracted wordline is split into pieces, so tools/wordline_probe.py
* finds the driver's output (near end) and the access gate furthest from it
* (far end) in the simulated netlist, and prints the wire resistance between
* them and the wire capacitance a cell. Row 6 is driven from the other side
* and is watched for coupling at its far end, next to row 7's driver.

.include ../cells/lumped_cells.spice
.include ../cells/precharge.spice

.param vdd=1.2

* ---- Column below the array -----------------------------------------------
.subckt column_load bl blb pre_b vdd vss
xrows  bl blb vss vdd vss vss lumped_cells rows=240
xpre   bl blb pre_b vdd precharge
.ends column_load

* ---- Supplies -------------------------------------------------------------
vsupply vdd    0 {vdd}
vbench  vdd_in 0 {vdd}

* ---- Controls ---------------------------------------------------------------
vwl_en  wl_en_src 0 pwl(0 0 0.05n 0 0.15n {vdd})
xwl_en  wl_en wl_en_src vdd_in 0 sg13g2_buf_4 $ wl_en of 16 drivers and its Metal3 line over both sides
vpre    pre_src   0 pwl(0 0 0.01n 0 0.06n {vdd})
xpre    pre_b pre_src vdd_in 0 sg13g2_buf_16 $ pre_b of 32 precharges, off before the wordline rises
vsel    sel_src   0 {vdd}
vdesel  desel_src 0 0

rsel0   desel_src sel0  500
rsel1   desel_src sel1  500
rsel2   desel_src sel2  500
rsel3   desel_src sel3  500
rsel4   desel_src sel4  500
rsel5   desel_src sel5  500
rsel6   desel_src sel6  500
rsel7   sel_src   sel7  500
rsel8   desel_src sel8  500
rsel9   desel_src sel9  500
rsel10  desel_src sel10 500
rsel11  desel_src sel11 500
rsel12  desel_src sel12 500
rsel13  desel_src sel13 500
rsel14  desel_src sel14 500
rsel15  desel_src sel15 500

* ---- Array ---------------------------------------------------------------------
xdut bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wl_en vdd 0 array

* ---- Bitline loads ---------------------------------------------------------------
xcolumn0  bl0  blb0  pre_b vdd 0 column_load
xcolumn1  bl1  blb1  pre_b vdd 0 column_load
xcolumn2  bl2  blb2  pre_b vdd 0 column_load
xcolumn3  bl3  blb3  pre_b vdd 0 column_load
xcolumn4  bl4  blb4  pre_b vdd 0 column_load
xcolumn5  bl5  blb5  pre_b vdd 0 column_load
xcolumn6  bl6  blb6  pre_b vdd 0 column_load
xcolumn7  bl7  blb7  pre_b vdd 0 column_load
xcolumn8  bl8  blb8  pre_b vdd 0 column_load
xcolumn9  bl9  blb9  pre_b vdd 0 column_load
xcolumn10 bl10 blb10 pre_b vdd 0 column_load
xcolumn11 bl11 blb11 pre_b vdd 0 column_load
xcolumn12 bl12 blb12 pre_b vdd 0 column_load
xcolumn13 bl13 blb13 pre_b vdd 0 column_load
xcolumn14 bl14 blb14 pre_b vdd 0 column_load
xcolumn15 bl15 blb15 pre_b vdd 0 column_load
xcolumn16 bl16 blb16 pre_b vdd 0 column_load
xcolumn17 bl17 blb17 pre_b vdd 0 column_load
xcolumn18 bl18 blb18 pre_b vdd 0 column_load
xcolumn19 bl19 blb19 pre_b vdd 0 column_load
xcolumn20 bl20 blb20 pre_b vdd 0 column_load
xcolumn21 bl21 blb21 pre_b vdd 0 column_load
xcolumn22 bl22 blb22 pre_b vdd 0 column_load
xcolumn23 bl23 blb23 pre_b vdd 0 column_load
xcolumn24 bl24 blb24 pre_b vdd 0 column_load
xcolumn25 bl25 blb25 pre_b vdd 0 column_load
xcolumn26 bl26 blb26 pre_b vdd 0 column_load
xcolumn27 bl27 blb27 pre_b vdd 0 column_load
xcolumn28 bl28 blb28 pre_b vdd 0 column_load
xcolumn29 bl29 blb29 pre_b vdd 0 column_load
xcolumn30 bl30 blb30 pre_b vdd 0 column_load
xcolumn31 bl31 blb31 pre_b vdd 0 column_load

* the rows below hold 0, as the array does
.include array_state.ic
.ic v(xcolumn0.xrows.q)=0 v(xcolumn0.xrows.qb)={vdd}
.ic v(xcolumn1.xrows.q)=0 v(xcolumn1.xrows.qb)={vdd}
.ic v(xcolumn2.xrows.q)=0 v(xcolumn2.xrows.qb)={vdd}
.ic v(xcolumn3.xrows.q)=0 v(xcolumn3.xrows.qb)={vdd}
.ic v(xcolumn4.xrows.q)=0 v(xcolumn4.xrows.qb)={vdd}
.ic v(xcolumn5.xrows.q)=0 v(xcolumn5.xrows.qb)={vdd}
.ic v(xcolumn6.xrows.q)=0 v(xcolumn6.xrows.qb)={vdd}
.ic v(xcolumn7.xrows.q)=0 v(xcolumn7.xrows.qb)={vdd}
.ic v(xcolumn8.xrows.q)=0 v(xcolumn8.xrows.qb)={vdd}
.ic v(xcolumn9.xrows.q)=0 v(xcolumn9.xrows.qb)={vdd}
.ic v(xcolumn10.xrows.q)=0 v(xcolumn10.xrows.qb)={vdd}
.ic v(xcolumn11.xrows.q)=0 v(xcolumn11.xrows.qb)={vdd}
.ic v(xcolumn12.xrows.q)=0 v(xcolumn12.xrows.qb)={vdd}
.ic v(xcolumn13.xrows.q)=0 v(xcolumn13.xrows.qb)={vdd}
.ic v(xcolumn14.xrows.q)=0 v(xcolumn14.xrows.qb)={vdd}
.ic v(xcolumn15.xrows.q)=0 v(xcolumn15.xrows.qb)={vdd}
.ic v(xcolumn16.xrows.q)=0 v(xcolumn16.xrows.qb)={vdd}
.ic v(xcolumn17.xrows.q)=0 v(xcolumn17.xrows.qb)={vdd}
.ic v(xcolumn18.xrows.q)=0 v(xcolumn18.xrows.qb)={vdd}
.ic v(xcolumn19.xrows.q)=0 v(xcolumn19.xrows.qb)={vdd}
.ic v(xcolumn20.xrows.q)=0 v(xcolumn20.xrows.qb)={vdd}
.ic v(xcolumn21.xrows.q)=0 v(xcolumn21.xrows.qb)={vdd}
.ic v(xcolumn22.xrows.q)=0 v(xcolumn22.xrows.qb)={vdd}
.ic v(xcolumn23.xrows.q)=0 v(xcolumn23.xrows.qb)={vdd}
.ic v(xcolumn24.xrows.q)=0 v(xcolumn24.xrows.qb)={vdd}
.ic v(xcolumn25.xrows.q)=0 v(xcolumn25.xrows.qb)={vdd}
.ic v(xcolumn26.xrows.q)=0 v(xcolumn26.xrows.qb)={vdd}
.ic v(xcolumn27.xrows.q)=0 v(xcolumn27.xrows.qb)={vdd}
.ic v(xcolumn28.xrows.q)=0 v(xcolumn28.xrows.qb)={vdd}
.ic v(xcolumn29.xrows.q)=0 v(xcolumn29.xrows.qb)={vdd}
.ic v(xcolumn30.xrows.q)=0 v(xcolumn30.xrows.qb)={vdd}
.ic v(xcolumn31.xrows.q)=0 v(xcolumn31.xrows.qb)={vdd}

.control
set num_threads=1

* wordline pieces of the simulated netlist
shell python3 $ROOT/tools/wordline_probe.py cells.spice array xdut probe.ng wl7 wl6 --far bl0 blb0 bl31 blb31
source probe.ng

save v(vdd) v(wl_en) v(pre_b) v(bl0) v(blb0) v(bl31) v(blb31)
save v($wl7_near) v($wl7_far) v($wl6_near) v($wl6_far)
tran 10p 1.1n
meas tran supply find v(vdd) at=0.05n
let low  = 0.1*supply
let half = 0.5*supply
let high = 0.9*supply

* wordline edges, checked before use
let near_low  = 0
let near_high = 0
let near_half = 0
let far_low   = 0
let far_high  = 0
let far_half  = 0
meas tran near_low  when v($wl7_near)=$&low  rise=1
meas tran near_high when v($wl7_near)=$&high rise=1
meas tran near_half when v($wl7_near)=$&half rise=1
meas tran far_low   when v($wl7_far)=$&low   rise=1
meas tran far_high  when v($wl7_far)=$&high  rise=1
meas tran far_half  when v($wl7_far)=$&half  rise=1
if (near_low le 0.1n) or (near_high le near_low) or (far_low le 0.1n) or (far_high le far_low) or (near_half le near_low) or (far_half le far_low)
  echo "the wordline never rose at both ends, so no figure is printed"
else
  let near_rise_ps = (near_high - near_low)*1e12
  let far_rise_ps  = (far_high - far_low)*1e12
  let far_delay_ps = (far_half - near_half)*1e12
  print near_rise_ps far_rise_ps far_delay_ps
end

* the other rows and the bitlines while row 7 rises
meas tran neighbour_peak max v($wl6_far) from=0.1n to=1.1n
meas tran bitline_low min v(bl0) from=0.1n to=1.1n
let neighbour_peak_mv = neighbour_peak*1e3
print neighbour_peak_mv
wrdata wl_far_rise.txt v(wl_en) v(pre_b) v($wl7_near) v($wl7_far) v($wl6_far) v(bl0) v(blb0)
.endc

.end
