* ============================================================================
* write_driver.spice  Data-gated stacked NMOS bitline pull-downs
* ============================================================================

.subckt write_driver bl blb din we vdd vss

* data inverter
xdata_n   din_b din vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 $ drives two pull-down gates only
xdata_p   din_b din vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 $ balanced against the NMOS

* bl falls to write 0
xdata_bl  bl    din_b mid_bl  vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ stack of two takes 200 fF below 10% of vdd in 0.8 ns at ss
xwe_bl    mid_bl  we  vss     vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ we device at the rail, so idle leakage sees a stack

* blb falls to write 1
xdata_blb blb   din   mid_blb vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ same as bl side
xwe_blb   mid_blb we  vss     vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ same as bl side

.ends write_driver
