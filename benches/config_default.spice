*------------------------------------------------------------------------------
* config_default.spice   Logic's mode inputs at weight 1, leak off
*------------------------------------------------------------------------------

vcfg_w1 cfg_w1 0 0
vcfg_w0 cfg_w0 0 {vdd}
vcfg_l2 cfg_l2 0 0
vcfg_l1 cfg_l1 0 0
vcfg_l0 cfg_l0 0 0
