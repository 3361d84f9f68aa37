* ALKIF synapse DC bench
*------------------------------------------------------------------------------
* synapse.sp   mirror error, gain flatness and headroom
*------------------------------------------------------------------------------

xdut vdd 0 in out synapse

* supply and membrane stand-in
vsupply supply 0 {vdd}
rsupply supply vdd 1
vout    out    0 0

* pixel sink on its column line
vsense  in     column 0
ipixel  column 0 100n
ccolumn column 0 1p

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
    let v_vdd    = v(vdd)
    let v_drain1 = v(xdut.drain1)
    let v_drain2 = v(xdut.drain2)
    wrdata synapse_dc.txt v_out i_in i_out v_in v_vdd v_drain1 v_drain2
  end
end

* bias device at 100 nA, from the device probes
alter ipixel dc = 100n
alter vout dc = 0.35
op
let bias_margin = 1000*(@m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
echo "bias_sat_margin_mv = $&bias_margin"
.endc

.end
