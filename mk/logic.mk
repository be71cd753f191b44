# Trim search logic

TRIM_RTL := rtl/ph_trim.sv rtl/ph_trim_cosim.sv
TRIM_COSIM_DIR := $(BUILD)/cosim
TRIM_TEST_DIR := $(BUILD)/tests/logic

ALL += $(TRIM_COSIM_DIR)/ph_trim.so $(TRIM_COSIM_DIR)/ph_trim_wait4.so
TESTS += test-logic

# vlnggen names its library after the first .v source and sees none among
# .sv files, so it writes a library called ".so", which is renamed here.
# --x-initial-edge lets a reset that is low from time zero act, as it does
# in an event-driven simulator.
define trim_vlnggen
	@echo "vlnggen: building $@"
	rm -rf $(basename $@).obj
	mkdir -p $(basename $@).obj
	cd $(basename $@).obj && ngspice vlnggen -- --x-initial-edge --top-module ph_trim_cosim \
	    $(1) $(abspath $(TRIM_RTL)) </dev/null >build.log 2>&1
	@test -f $(basename $@).obj/.so || { cat $(basename $@).obj/build.log; exit 1; }
	mv $(basename $@).obj/.so $@
endef

$(TRIM_COSIM_DIR)/ph_trim.so: $(TRIM_RTL) mk/logic.mk
	$(call trim_vlnggen,)

$(TRIM_COSIM_DIR)/ph_trim_wait4.so: $(TRIM_RTL) mk/logic.mk
	$(call trim_vlnggen,-GWAIT_SAMPLES=4)

# Run the search test with the short and the default wait
.PHONY: test-logic
test-logic: rtl/ph_trim.sv tests/logic/tb_ph_trim.sv
	mkdir -p $(TRIM_TEST_DIR)
	iverilog -g2012 -Wall -P tb_ph_trim.WAIT_SAMPLES=4 -o $(TRIM_TEST_DIR)/tb_wait4.vvp \
	    tests/logic/tb_ph_trim.sv rtl/ph_trim.sv
	vvp -n $(TRIM_TEST_DIR)/tb_wait4.vvp
	iverilog -g2012 -Wall -o $(TRIM_TEST_DIR)/tb_wait64.vvp tests/logic/tb_ph_trim.sv rtl/ph_trim.sv
	vvp -n $(TRIM_TEST_DIR)/tb_wait64.vvp
