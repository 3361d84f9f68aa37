* ALKIF synapse DC bench
*------------------------------------------------------------------------------
* synapse.sp   mirror error, gain flatness and headroom
*------------------------------------------------------------------------------

xdut vdd 0 in out weight1 weight0 synapse

* weight 01 from a logic buffer
vweight1 weight1_drive 0 0
rweight1 weight1_drive weight1 1k
vweight0 weight0_drive 0 {vdd}
rweight0 weight0_drive weight0 1k

* supply and membrane stand-in
vsupply supply 0 {vdd}
rsupply supply vdd 1
vout    out    0 0

* pixel sink on its column line
vsense  in     column 0
ipixel  column 0 100n
ccolumn column 0 1p

* bias device replica, source held at the cell's IN
xreplica replica_drain vdd replica_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
ireplica 0 replica_drain 100n
vreplica replica_source 0 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f synapse_dc.txt

* sweeps at each OUT level
foreach level 0 0.35 0.65 0.7
  alter vout dc = $level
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
    let v_out    = v(out)
    let i_in     = i(vsense)
    let i_out    = i(vout)
    let v_in     = v(in)
    let v_source = v(xdut.source1)
    let v_drain1 = v(xdut.drain1)
    let v_drain2 = v(xdut.drain2_0)
    wrdata synapse_dc.txt v_out i_in i_out v_in v_source v_drain1 v_drain2
  end
end

* bias device at 100 nA
* The cell's devices can't be probed once it is extracted, so V_DSAT comes
* from the replica at the same V_GS, V_SB and current.
alter ipixel dc = 100n
alter vout dc = 0.35
op
let v_source = v(in)
alter vreplica dc = $&v_source
op
let bias_margin = 1000*(v(xdut.x) - v(in) - @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat])
echo "bias_sat_margin_mv = $&bias_margin"
.endc

.end
