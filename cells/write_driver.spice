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

* bl falls to write 0
xdata_bl    bl          gate_bl  mid_bl  vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ stack of two discharges the 256 fF extracted bitline in P1 at ss
xwe_bl      mid_bl      we       vss     vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ equal to the data device

* blb falls to write 1
xdata_blb   blb         gate_blb mid_blb vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ same as bl side
xwe_blb     mid_blb     we       vss     vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ same as bl side

.ends write_driver
