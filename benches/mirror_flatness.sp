* ALKIF synapse gain flatness bench
*------------------------------------------------------------------------------
* mirror_flatness.sp   gain at 100 nA and 5 uA against 2 uA, one draw
*------------------------------------------------------------------------------

.param mc_mm_switch=1

xdut vdd 0 in out weight1 weight0 synapse

* weight 01 from a logic buffer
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
ipixel  column 0 100n
ccolumn column 0 1p

.control
dc ipixel 100n 5u 100n

* points 0, 19 and 49 are 100 nA, 2 uA and 5 uA
let gain      = i(vout)/i(vsense)
let reference = gain[19]
let flatness_100n_pct = 100*(gain[0]/reference - 1)
let flatness_5u_pct   = 100*(gain[49]/reference - 1)
let check_2u  = abs(i(vsense)[19] - 2u) lt 1n
if check_2u
  echo "flatness_100n_pct = $&flatness_100n_pct"
  echo "flatness_5u_pct = $&flatness_5u_pct"
else
  echo "mirror_flatness: sweep point 19 is not at 2 uA"
end
.endc

.end
