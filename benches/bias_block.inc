* ----------------------------------------------------------------------------
* bias_block.inc    bench bias block for the iref pin
* ----------------------------------------------------------------------------
* 0.6 V across rsil, copied at a tenth by a PMOS mirror, so that an open
* iref pin rises to the mirror's compliance in power-down. The output draws
* from vddh, as iref does on the chip, and the mirror's own branch from a
* supply of its own, so that no supply of the IP counts it. VIREF reads the
* current delivered into iref, VBGS the block's own (ten times the mirror's).
VBIAS    vbias    0        {vddh}
VBG      bg       0        0.6
XRBG     bg       bgs      0        rsil          w=0.5u   l=428u
VBGS     bgs      0        0
FREF     pgate    0        VBGS     0.1
XMPD     pgate    pgate    vbias    vbias  sg13_lv_pmos  w=20u  l=2u  ng=2
XMPO     iref_o   pgate    vddh     vddh   sg13_lv_pmos  w=20u  l=2u  ng=2
VIREF    iref_o   iref     0
