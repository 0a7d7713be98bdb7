GableColumn model parameters: wordline delay and charge
* ============================================================================
* wordline.sp  Wordline driver with 32 columns on its row
* ============================================================================
* wl_en comes from the sequencer's own gate, so the delays run from its input
* edge, as the model's wl_en is the clock edge. The driver has a supply of its
* own, whose charge over the rise gives the wordline capacitance.


* ---- Supplies -------------------------------------------------------------
vbench  vdd_in   0 {vdd}
vrows   vdd_rows 0 {vdd}
vdriver vdd_wl   0 {vdd}

* ---- Controls ---------------------------------------------------------------
* active_b falls as the counter enters P1 and rises 2 ns later
vactive active_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.5n 0 2.6n {vdd})
xactive active_b active_src vdd_in 0 sg13g2_buf_1
xgate   wl_en q1 active_b vdd_in 0 sg13g2_nor2_1
vq1     q1 0 0
vsel    sel_src 0 {vdd}
rsel    sel_src sel 500

* ---- Driver and wordline load -------------------------------------------------
xdut    sel wl_en wl vdd_wl 0 wl_driver
xcols   rail rail wl vdd_rows 0 0 lumped_cells rows=32
rrail   rail vdd_rows 10

.ic v(xcols.q)=0 v(xcols.qb)={vdd}

.control
set num_threads=1
save v(vdd_in) v(active_b) v(wl_en) v(wl) i(vdriver)
tran 5p 5n
meas tran supply find v(vdd_in) at=0.2n
let half = supply/2

* edges, checked before use
let t_on = 0
let t_wl_on = 0
let t_off = 0
let t_wl_off = 0
meas tran t_on     when v(active_b)=$&half fall=1
meas tran t_wl_on  when v(wl)=$&half       rise=1
meas tran t_off    when v(active_b)=$&half rise=1
meas tran t_wl_off when v(wl)=$&half       fall=1
if (t_on le 0.5n) or (t_wl_on le t_on) or (t_off le t_wl_on) or (t_wl_off le t_off)
  echo "the wordline never rose or never fell, so no figure is printed"
else
  let t_wl_on_ns = (t_wl_on - t_on)*1e9
  let t_wl_off_ns = (t_wl_off - t_off)*1e9
  meas tran idle  find i(vdriver) at=0.4n
  meas tran drawn integ i(vdriver) from=0.5n to=2.4n
  let c_wl_ff = -(drawn - idle*1.9e-9)/supply*1e15
  print t_wl_on_ns t_wl_off_ns c_wl_ff
end
.endc

.end
