* ============================================================================
* wl_driver.spice  Wordline driver, NAND2 and inverter
* ============================================================================

.subckt wl_driver sel wl_en wl vdd vss

* nand2
xnand_pa  wl_b sel   vdd  vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 $ on in hold, so its leakage does not count
xnand_pb  wl_b wl_en vdd  vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 $ same as the sel input
xnand_na  wl_b sel   mid  vss sg13_lv_nmos w=0.80u l=0.13u ng=1 $ stacked pair pulls the inverter input low fast
xnand_nb  mid  wl_en vss  vss sg13_lv_nmos w=0.80u l=0.13u ng=1 $ same as the sel input

* inverter
xwl_p     wl   wl_b  vdd  vdd sg13_lv_pmos w=3.75u l=0.18u ng=5 $ rises the strapped row of 32 cells within 300 ps at ss; 0.18 um above minimum for leakage, and shorter rather than wider for less gate charge an access
xwl_n     wl   wl_b  vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ holds wl low against bitline coupling

.ends wl_driver
