* ALKIF synapse mismatch bench
*------------------------------------------------------------------------------
* matching.sp   mirror error at 100 nA, one mismatch draw a run
*------------------------------------------------------------------------------

.param mc_mm_switch=1

xdut vdd 0 in out weight1 weight0 synapse

* weight 01 from a logic buffer
vweight1 weight1_drive 0 0
rweight1 weight1_drive weight1 1k
vweight0 weight0_drive 0 {vdd}
rweight0 weight0_drive weight0 1k

* supply and membrane stand-in
vsupply supply 0 {vdd}
rsupply supply vdd 1
vout    out    0 0.35

* pixel sink on its column line
vsense  in     column 0
ipixel  column 0 100n
ccolumn column 0 1p

.control
op
let error = 100*(i(vout)/i(vsense) - 1)
echo "error_100n_pct = $&error"
.endc

.end
