* ALKIF leak rate: effective leak from the rate at 1 uA
*------------------------------------------------------------------------------
* leak_rate.sp   Rate at 1 uA, code 32, with LEAK 000, 001 and 111
*------------------------------------------------------------------------------
* The membrane bench of the neuron: the synapse output is a 1 uA source
* into VMEM, and the membrane, DAC, comparator, one-shot, bias and leak are
* the neuron's own with the top level's route estimates. The effective leak
* is a ratio of rates, so the synapse's gain drops out of it.

.option method=gear
* KLU solves the extracted neuron about a quarter faster, with the same
* spike times. The benches with the logic in d_cosim keep the default
* solver, because with KLU their operating point at ss_cold did not settle.
.option klu

.param vref = 1.0

*------------------------------------------------------------------------------
* Supplies, reference and bias
*------------------------------------------------------------------------------

vdd      vdd      0  {vdd}
vddl     vddl     0  {vdd}
vrefs    vrefs    0  {vref}
rref     vrefs    vref  100
ibias    ibias    0  1u

*------------------------------------------------------------------------------
* Neuron without its synapse
*------------------------------------------------------------------------------

* synapse output, sensed for the post script
vpix     vdd      pixs  0
ipix     pixs     vmem  1u

xmembrane  vmem rst 0                                          membrane
xdac       vdd 0 vref code5 code4 code3 code2 code1 code0 vth  trim_dac
xcompare   vdd 0 vmem vth vbp comp                             comparator
xoneshot   vdd 0 comp vbn vbp rst spike                        oneshot
xbias      vdd 0 ibias vbp vbn                                 bias
xleak      vdd 0 vbp leak2 leak1 leak0 vmem                    leak

* route estimates of the top level
cwire_vmem  vmem  0 15f
cwire_vth   vth   0 10f
cwire_comp  comp  0 5f
cwire_rst   rst   0 5f
cwire_spike spike 0 5f
cwire_vbp   vbp   0 10f
cwire_vbn   vbn   0 10f

xload    spike 0 0 vddl vddl spike_b sky130_fd_sc_hd__inv_1

*------------------------------------------------------------------------------
* Logic levels: code 32 and LEAK through kit buffers, weight 1 on record
*------------------------------------------------------------------------------

vc5      code5_d  0  {vdd}
vc4      code4_d  0  0
vc3      code3_d  0  0
vc2      code2_d  0  0
vc1      code1_d  0  0
vc0      code0_d  0  0
vw1      weight1_d 0 0
vw0      weight0_d 0 {vdd}

* LEAK 000 to 8 us, 001 to 16 us, then 111
vl2      leak2_d  0  pwl(0 0 16u 0 16.1u {vdd})
vl1      leak1_d  0  pwl(0 0 16u 0 16.1u {vdd})
vl0      leak0_d  0  pwl(0 0  8u 0  8.1u {vdd})

xbc5     code5_d  0 0 vddl vddl code5 sky130_fd_sc_hd__buf_2
xbc4     code4_d  0 0 vddl vddl code4 sky130_fd_sc_hd__buf_2
xbc3     code3_d  0 0 vddl vddl code3 sky130_fd_sc_hd__buf_2
xbc2     code2_d  0 0 vddl vddl code2 sky130_fd_sc_hd__buf_2
xbc1     code1_d  0 0 vddl vddl code1 sky130_fd_sc_hd__buf_2
xbc0     code0_d  0 0 vddl vddl code0 sky130_fd_sc_hd__buf_2
xbl2     leak2_d  0 0 vddl vddl leak2 sky130_fd_sc_hd__buf_2
xbl1     leak1_d  0 0 vddl vddl leak1 sky130_fd_sc_hd__buf_2
xbl0     leak0_d  0 0 vddl vddl leak0 sky130_fd_sc_hd__buf_2

* ramp start, latch cleared
.ic v(vmem) = 0.44
.ic v(xoneshot.latch) = 0

.control
set wr_singlescale
set wr_vecnames
save v(spike) i(vpix) v(weight1_d) v(weight0_d) v(leak2_d) v(leak1_d) v(leak0_d)

* the transfer bench's step, since LEAK 001 moves the rate by 1 % only
tran 1n 24u 0 0.25n
wrdata leak_rate.txt v(spike) i(vpix) v(weight1_d) v(weight0_d) v(leak2_d) v(leak1_d) v(leak0_d)
.endc
.end
