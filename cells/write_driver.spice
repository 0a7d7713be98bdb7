* ============================================================================
* write_driver.spice  Data-gated stacked NMOS bitline pull-downs
* ============================================================================
* Both devices of each stack are off while we is low, whatever din holds,
* because a stack with one device on leaks 8.7 nA at ff, 1.32 V, 105 C.

.subckt write_driver bl blb din we vdd vss

* enable and data inverters
xwe_inv_n   we_b        we    vss         vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ fast fall opens the nor gates
xwe_inv_p   we_b        we    vdd         vdd sg13_lv_pmos w=0.30u l=0.30u ng=1 $ long, off while we is high only
xdin_inv_n  din_b       din   vss         vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ din settles in P0, long before we
xdin_inv_p  din_b       din   vdd         vdd sg13_lv_pmos w=0.30u l=0.30u ng=1 $ long for leakage

* gate_bl is we and not din
xbl_nor_na  gate_bl     din   vss         vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ holds the data gate low
xbl_nor_nb  gate_bl     we_b  vss         vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ same as din input
xbl_nor_pa  bl_nor_mid  din   vdd         vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 $ sets the data gate rise, minimum length because the 3.5 um gate is heavy
xbl_nor_pb  gate_bl     we_b  bl_nor_mid  vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 $ same as din input

* gate_blb is we and din
xblb_nor_na gate_blb    din_b vss         vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ same as bl side
xblb_nor_nb gate_blb    we_b  vss         vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ same as bl side
xblb_nor_pa blb_nor_mid din_b vdd         vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 $ same as bl side
xblb_nor_pb gate_blb    we_b  blb_nor_mid vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 $ same as bl side

* bl falls to write 0, two stacks of 1.75 um in parallel on a shared bl drain
xdata_bl_low   bl          gate_bl  mid_bl_low   vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ 3.5 um a path discharges the column's bitline in P1 at ss (write_fall, 0.78 ns)
xwe_bl_low     mid_bl_low  we       vss          vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ equal to the data device
xdata_bl_high  bl          gate_bl  mid_bl_high  vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ same as the lower stack
xwe_bl_high    mid_bl_high we       vss          vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ same as the lower stack

* blb falls to write 1
xdata_blb_low  blb          gate_blb mid_blb_low  vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ same as bl side
xwe_blb_low    mid_blb_low  we       vss          vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ same as bl side
xdata_blb_high blb          gate_blb mid_blb_high vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ same as bl side
xwe_blb_high   mid_blb_high we       vss          vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ same as bl side

.ends write_driver
