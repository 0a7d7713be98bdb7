* ============================================================================
* sense_amp.spice  Latch sense amplifier with bitline isolation
* ============================================================================

.subckt sense_amp bl blb sae dout dout_b vdd vss

* Bitline isolation
XM1  nl   sae bl   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ charges a latch node within the precharge time
XM2  nlb  sae blb  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ matched to XM1 so charge injection cancels

* Cross-coupled latch
XM3  nl   nlb tail vss sg13_lv_nmos w=3u   l=0.5u  ng=2   $ area for offset, about 4.5 mV sigma for the pair
XM4  nlb  nl  tail vss sg13_lv_nmos w=3u   l=0.5u  ng=2   $ matched to XM3
XM5  nl   nlb vdd  vdd sg13_lv_pmos w=1.5u l=0.5u  ng=1   $ off at the decision, so smaller than the NMOS
XM6  nlb  nl  vdd  vdd sg13_lv_pmos w=1.5u l=0.5u  ng=1   $ matched to XM5

* Tail switch
XM7  tail sae vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ narrow, because it leaks from both bitlines in hold

* Output inverters
XM8  dout   nlb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 $ strong pull-down keeps the trip point low
XM9  dout   nlb vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 $ weak and long, so the dip of the winning node does not trip it and it leaks little
XM10 dout_b nl  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 $ equal to XM8 so both latch nodes carry the same load
XM11 dout_b nl  vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 $ equal to XM9

.ends sense_amp
