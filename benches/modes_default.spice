*------------------------------------------------------------------------------
* modes_default.spice   Mode lines at weight 1, leak off, without the logic
*------------------------------------------------------------------------------

vweight1 weight1_d 0 0
vweight0 weight0_d 0 {vdd}
vleak2   leak2_d   0 0
vleak1   leak1_d   0 0
vleak0   leak0_d   0 0
