* ============================================================================
* bitcell.spice  Six-transistor SRAM cell, sg13_lv
* ============================================================================
* Sized against read SNM at ff and fs, 105 C, and hold leakage at ff, 1.32 V,
* 105 C. NMOS stay at minimum length, where their off-current is lowest.

.subckt bitcell bl blb wl vdd vssa vss

* access
xaccess_left  bl  wl q  vss sg13_lv_nmos w=0.20u l=0.13u ng=1 $ 0.20 um leaks less than 0.15 um (narrow-width effect)
xaccess_right blb wl qb vss sg13_lv_nmos w=0.20u l=0.13u ng=1 $ same as left

* pull-down
xdown_left    q  qb vssa vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ beta 1.5 over access, read SNM at ff 105 C
xdown_right   qb q  vssa vss sg13_lv_nmos w=0.30u l=0.13u ng=1 $ same as left

* pull-up
xup_left      q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.60u ng=1 $ long for hold leakage, read SNM falls with length
xup_right     qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.60u ng=1 $ same as left

.ends bitcell
