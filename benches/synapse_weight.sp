* ALKIF synapse weight bench
*------------------------------------------------------------------------------
* synapse_weight.sp   weight ratios, off-slice leakage and output table
*------------------------------------------------------------------------------

xdut vdd 0 in out weight1 weight0 synapse

* weight code from logic buffers, 01 to start. In the transient WEIGHT1
* rises at 1 us with a 100 ps edge.
vweight1 weight1_drive 0 dc 0 pwl(0 0 1u 0 1.0001u {vdd})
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

* output cascode replicas of slices 2 and 3, terminals held at the cell's
* DRAIN2_2, DRAIN2_3, IN and OUT; each stands for the slice's two half units
xreplica2 replica_out2 replica_gate replica_source2 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=25 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica3 replica_out3 replica_gate replica_source3 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=25 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vreplica_out2    replica_out2    0 0.35
vreplica_out3    replica_out3    0 0.35
vreplica_gate    replica_gate    0 0
vreplica_source2 replica_source2 0 0
vreplica_source3 replica_source3 0 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f synapse_weight_dc.txt

* output at 1 uA for codes 00 to 11
op
let supply = v(vdd)
set supply = "$&supply"
foreach code 0 1 2 3
  let level1 = floor($code / 2) * $supply
  let level0 = ($code - 2 * floor($code / 2)) * $supply
  alter vweight1 dc = $&level1
  alter vweight0 dc = $&level0
  alter ipixel dc = 1u
  op
  let current = i(vout)
  set out_$code = "$&current"

  * table of the output against the input
  foreach segment 1 2 3
    if $segment = 1
      dc ipixel 30n 90n 10n
    end
    if $segment = 2
      dc ipixel 100n 900n 100n
    end
    if $segment = 3
      dc ipixel 1u 10u 1u
    end
    let weight_code = 0*i(vout) + $code
    let i_in  = i(vsense)
    let i_out = i(vout)
    wrdata synapse_weight_dc.txt weight_code i_in i_out
  end
end

* f(w) / (w f(1)) - 1 at w = 0.5, 1.5 and 2
let ratio_05_pct = 100*($out_0/(0.5*$out_1) - 1)
let ratio_15_pct = 100*($out_2/(1.5*$out_1) - 1)
let ratio_20_pct = 100*($out_3/(2.0*$out_1) - 1)
let weight_ratio_pct = ratio_05_pct
if abs(ratio_15_pct) > abs(weight_ratio_pct)
  let weight_ratio_pct = ratio_15_pct
end
if abs(ratio_20_pct) > abs(weight_ratio_pct)
  let weight_ratio_pct = ratio_20_pct
end
echo "ratio_05_pct = $&ratio_05_pct"
echo "ratio_15_pct = $&ratio_15_pct"
echo "ratio_20_pct = $&ratio_20_pct"
echo "weight_ratio_pct = $&weight_ratio_pct"

* slices 2 and 3 off at weight 1, input at 1 uA and at 100 nA
* The extracted cell is flat, so each off slice's current into OUT comes
* from its cascode replica at the same node voltages.
alter vweight1 dc = 0
alter vweight0 dc = $supply
foreach current 1u 100n
  alter ipixel dc = $current
  op
  let gate    = v(in)
  let source2 = v(xdut.drain2_2)
  let source3 = v(xdut.drain2_3)
  alter vreplica_gate dc = $&gate
  alter vreplica_source2 dc = $&source2
  alter vreplica_source3 dc = $&source3
  op
  let leakage = 1e9*(i(vreplica_out2) + i(vreplica_out3))
  set leakage_$current = "$&leakage"
end
let leakage_1u_na   = $leakage_1u
let leakage_100n_na = $leakage_100n
let weight_leakage_na = leakage_1u_na
if abs(leakage_100n_na) > abs(weight_leakage_na)
  let weight_leakage_na = leakage_100n_na
end
echo "leakage_1u_na = $&leakage_1u_na"
echo "leakage_100n_na = $&leakage_100n_na"
echo "weight_leakage_na = $&weight_leakage_na"

* settling of a change from 01 to 11 at 1 uA, to 1 % of the final output
alter vweight1 dc = 0
alter vweight0 dc = $supply
alter ipixel dc = 1u
tran 1n 5u
meas tran out_final find i(vout) at=4.9u
let settle_error = abs(i(vout) / out_final - 1)
meas tran settled when settle_error=0.01 fall=last
let weight_settle_ns = (settled - 1u) * 1e9
echo "weight_settle_ns = $&weight_settle_ns"
.endc

.end
