* ============================================================================
* precharge.spice  Bitline precharge and equalizer, PMOS
* ============================================================================

.subckt precharge bl blb pre_b vdd

xpull_bl  bl  pre_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 $ restores 200 fF from 0 V to 10 mV of vdd in 4 ns at ss
xpull_blb blb pre_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 $ same as bl
xequal    bl  pre_b blb vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ shares charge early, then trims the residue between the lines

.ends precharge
