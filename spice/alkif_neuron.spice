*------------------------------------------------------------------------------
* alkif_neuron.spice   ALKIF analog top, hand-written SPICE
*------------------------------------------------------------------------------

.subckt alkif_neuron VDD VSS VREF IBIAS IIN ICAL CAL CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ WEIGHT1 WEIGHT0 LEAK2 LEAK1 LEAK0 SPIKE

* input path
xselect  VDD VSS IIN ICAL CAL IN                                  input_select
xsynapse VDD VSS IN VMEM WEIGHT1 WEIGHT0                          synapse

* membrane and firing
xmembrane  VMEM RST VSS                                           membrane
xdac       VDD VSS VREF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VTH   trim_dac
xcompare   VDD VSS VMEM VTH VBP COMP                              comparator
xoneshot   VDD VSS COMP VBN VBP RST SPIKE                         oneshot
xbias      VDD VSS IBIAS VBP VBN                                  bias
xleak      VDD VSS VBP LEAK2 LEAK1 LEAK0 VMEM                     leak

* Routing between the blocks, which is not drawn. A drawn block brings its
* own wiring in its extracted netlist, so these stand for the routes alone.
* VMEM's share counts in its 0.1 pF.
cwire_in    IN    VSS 20f
cwire_vmem  VMEM  VSS 15f
cwire_vth   VTH   VSS 10f
cwire_comp  COMP  VSS 5f
cwire_rst   RST   VSS 5f
cwire_spike SPIKE VSS 5f
cwire_vbp   VBP   VSS 10f
cwire_vbn   VBN   VSS 10f

.ends alkif_neuron
