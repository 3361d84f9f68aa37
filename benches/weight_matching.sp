* ALKIF synapse weight mismatch bench
*------------------------------------------------------------------------------
* weight_matching.sp   weight ratio errors at 1 uA, one mismatch draw
*------------------------------------------------------------------------------

.param mc_mm_switch=1

xdut vdd 0 in out weight1 weight0 synapse

* weight code from logic buffers
vweight1 weight1_drive 0 0
rweight1 weight1_drive weight1 1k
vweight0 weight0_drive 0 {vdd}
rweight0 weight0_drive weight0 1k

* supply and membrane stand-in at mid-ramp
vsupply supply 0 {vdd}
rsupply supply vdd 1
vout    out    0 0.35

* pixel sink on its column line
vsense  in     column 0
ipixel  column 0 1u
ccolumn column 0 1p

.control
* codes 01, 00 and 11
op
let unity = i(vout)
let supply = v(vdd)
set unity = "$&unity"
set supply = "$&supply"

alter vweight0 dc = 0
op
let half = i(vout)
set half = "$&half"

alter vweight1 dc = $supply
alter vweight0 dc = $supply
op
let ratio_05_pct = 100*($half/(0.5*$unity) - 1)
let ratio_20_pct = 100*(i(vout)/(2*$unity) - 1)
echo "ratio_05_pct = $&ratio_05_pct"
echo "ratio_20_pct = $&ratio_20_pct"
.endc

.end
