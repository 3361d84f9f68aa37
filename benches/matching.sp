* ALKIF synapse mismatch bench
*------------------------------------------------------------------------------
* matching.sp   mirror error at 100 nA, one mismatch draw a run
*------------------------------------------------------------------------------

.param mc_mm_switch=1

xdut vdd 0 in out synapse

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
