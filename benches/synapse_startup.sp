* ALKIF synapse start-up bench
*------------------------------------------------------------------------------
* synapse_startup.sp   mirror output settling after a supply ramp
*------------------------------------------------------------------------------

xdut vdd 0 in out weight1 weight0 synapse

* supply ramp and membrane stand-in
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 10
vout    out    0 0.35

* weight 01 from a logic buffer on the same supply
vweight1 weight1_drive 0 0
rweight1 weight1_drive weight1 1k
rweight0 supply weight0 1k

* The pixel shares the supply, so its current ramps with it.
vsense  in     column 0
ipixel  column 0 pwl(0 0 1u 100n)
ccolumn column 0 1p

.control
save i(vout) i(vsense) v(in)
tran 10n 20u 0 20n

* last entry into the 3 % band
let deviation = abs(i(vout) - 100n) - 3n
let final = deviation[length(deviation) - 1]
if final < 0
  meas tran entry when deviation=0 fall=last
  let settle = (entry - 1u)*1e6
  if settle < 0
    let settle = 0
  end
  echo "settle_us = $&settle"
else
  echo "synapse_startup: output still outside 3 % of 100 nA at 20 us"
end
.endc

.end
