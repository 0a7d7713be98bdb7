* ============================================================================
* sense_amp.spice  Latch sense amplifier with bitline isolation
* ============================================================================
* Both outputs are held low while sae is low, because the latch nodes follow
* the bitlines down in a write and in a long idle. The header and the tail are
* both off then, so no latch-node level from 0 V to supply draws current.

.subckt sense_amp bl blb sae dout dout_b vdd vss

* bitline isolation
xiso_bl          latch     sae     bl        vdd sg13_lv_pmos w=1.0u l=0.13u ng=2 $ charges a latch node within the precharge time
xiso_blb         latch_b   sae     blb       vdd sg13_lv_pmos w=1.0u l=0.13u ng=2 $ same as bl, so charge injection cancels

* cross-coupled latch
xlatch_n_left    latch     latch_b tail      vss sg13_lv_nmos w=3.0u l=0.50u ng=2 $ area for offset, about 4.5 mV sigma for the pair
xlatch_n_right   latch_b   latch   tail      vss sg13_lv_nmos w=3.0u l=0.50u ng=2 $ same as left
xlatch_p_left    latch     latch_b head      vdd sg13_lv_pmos w=1.5u l=0.50u ng=2 $ off at the decision, so smaller than the NMOS
xlatch_p_right   latch_b   latch   head      vdd sg13_lv_pmos w=1.5u l=0.50u ng=2 $ same as left

* enables
xtail            tail      sae     vss       vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ narrow, because it leaks from both bitlines in hold
xhead            head      sae_b   vdd       vdd sg13_lv_pmos w=1.0u l=0.20u ng=1 $ cuts the pull-ups off the bitlines while sae is low, 0.20 um for leakage
xsae_inv_n       sae_b     sae     vss       vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ narrow, because it leaks whenever sae is low
xsae_inv_p       sae_b     sae     vdd       vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the return of the outputs after a read is not timed

* dout is the latch node on the bl side, gated by sae
* Each pull-up finger pair is a series stack of its own in the drawing, with
* its own middle node, so pa and pb are written as two devices of half width.
xdout_nor_pa1    dout_mid1 sae_b   vdd       vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of 1.0 um, minimum length for the drawn output rise; in hold it leaks only while pb is on
xdout_nor_pa2    dout_mid2 sae_b   vdd       vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ other half, on the far end of the common-centroid row
xdout_nor_pb1    dout      latch_b dout_mid1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half of 1.0 um, sets the output rise, which sa_resolve holds under 0.5 ns
xdout_nor_pb2    dout      latch_b dout_mid2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ other half
xdout_nor_na     dout      latch_b vss       vss sg13_lv_nmos w=1.0u l=0.13u ng=2 $ two fingers for the common-centroid row; low trip point, so the dip of the winning node moves the other output by under a quarter of supply
xdout_nor_nb     dout      sae_b   vss       vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ two fingers for the common-centroid row; holds the output low while the latch follows the bitlines

* dout_b is the latch node on the blb side, gated by sae
xdout_b_nor_pa1  dout_b_mid1 sae_b vdd       vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as dout, so both latch nodes carry equal loads
xdout_b_nor_pa2  dout_b_mid2 sae_b vdd       vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as dout
xdout_b_nor_pb1  dout_b    latch   dout_b_mid1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as dout
xdout_b_nor_pb2  dout_b    latch   dout_b_mid2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as dout
xdout_b_nor_na   dout_b    latch   vss       vss sg13_lv_nmos w=1.0u l=0.13u ng=2 $ same as dout
xdout_b_nor_nb   dout_b    sae_b   vss       vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ same as dout

.ends sense_amp
