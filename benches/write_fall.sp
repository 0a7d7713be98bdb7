GableColumn write driver bitline fall on the column's bitline load, driver alone
* ============================================================================
* write_fall.sp  we to bitline at 10% of supply, both data values
* ============================================================================
* Each bitline carries what the column hangs on it: 256 rows of access
* devices and wire, the precharge with pre_b high, the sense amplifier with
* sae low (its isolation devices are on, so the latch nodes ride along) and
* 10.3 fF, an estimate of periphery routing, which stands here for the
* wiring of the precharge and sense amplifier, simulated as schematics. The rows hold the value the write
* removes, so their leakage holds the falling line up. din settles long
* before we rises, as in P0. The first pass writes 0 (bl falls), the second
* writes 1 (blb falls).

.include ../cells/lumped_cells.spice
.include ../cells/precharge.spice
.include ../cells/sense_amp.spice

.param vdd=1.2
.param value=0

* ---- Supplies -------------------------------------------------------------
vsupply vdd    0 {vdd}
vbench  vdd_in 0 {vdd}

* ---- Controls ---------------------------------------------------------------
vwe     we_src  0 pwl(0 0 1n 0 1.1n {vdd})
xwe     we we_src vdd_in 0 sg13g2_buf_1
vdin    din_src 0 {vdd*value}
rdin    din_src din 500

* ---- Block and bitline load ------------------------------------------------
xdut      bl blb din we vdd 0 write_driver
xrows     bl blb 0 vdd 0 0 lumped_cells rows=256
xpre      bl blb vdd_in vdd precharge
xsense    bl blb 0 dout dout_b vdd 0 sense_amp
xwire_bl  bl  0 cparasitic c=10.3f
xwire_blb blb 0 cparasitic c=10.3f

.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xrows.q)={vdd*(1-value)} v(xrows.qb)={vdd*value}

.control
set num_threads=1
set worst = 0
set missing = 0
save v(vdd) v(we) v(bl) v(blb) v(din) v(xdut.gate_bl) v(xdut.gate_blb) v(xdut.we_b)

foreach value 0 1
  alterparam value = $value
  reset
  tran 5p 3n
  meas tran supply find v(vdd) at=0.2n
  let half = supply/2
  let low  = 0.1*supply

  * edges, checked before use
  let t_we   = 0
  let t_line = 0
  meas tran t_we when v(we)=$&half rise=1
  if $value eq 0
    meas tran t_line when v(bl)=$&low fall=1
  else
    meas tran t_line when v(blb)=$&low fall=1
  end
  if (t_we le 1n) or (t_line le t_we)
    set missing = 1
  else
    let write_ns = (t_line - t_we)*1e9
    echo "write_{$value}_ns = $&write_ns"
    if write_ns gt $worst
      set worst = "$&write_ns"
    end
  end
  wrdata write_fall_{$value}.txt v(we) v(xdut.we_b) v(xdut.gate_bl) v(xdut.gate_blb) v(bl) v(blb) v(din)
end

if $missing eq 0
  echo "write_ns = $worst"
else
  echo "a bitline never fell below 10% of supply, so write_ns is not printed"
end
.endc

.end
