#------------------------------------------------------------------------------
# rtl.mk   Calibration logic builds
#------------------------------------------------------------------------------

RTL_SOURCES := rtl/alkif_cal_cosim.v rtl/alkif_cal.sv
COSIM_DIR   := build/cosim

.PHONY: cosim
cosim: $(COSIM_DIR)/alkif_cal_cosim.so

# vlnggen names the library after its first .v argument and works in the
# current folder, so it runs from the build folder.
$(COSIM_DIR)/alkif_cal_cosim.so: $(RTL_SOURCES)
	@mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/alkif_cal_cosim_obj_dir $@
	cd $(COSIM_DIR) && ngspice -b vlnggen -- $(RTL_SOURCES:%=$(CURDIR)/%)
	@test -s $@ || { echo "vlnggen wrote no library"; exit 1; }

#------------------------------------------------------------------------------
# Logic benches by hand
#------------------------------------------------------------------------------

.PHONY: logic logic-reset

logic:
	bash benches/logic.sh alkif_cal_tb failures checks

logic-reset:
	bash benches/logic.sh alkif_cal_reset_tb unknown_outputs
