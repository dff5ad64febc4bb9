# Decoder logic targets

LOGIC_RTL := rtl/hw_sync.sv rtl/hw_manchester.sv
LOGIC_WRAPPER := rtl/hw_logic_cosim.sv
LOGIC_BUILD := build/logic
COSIM_BUILD := build/cosim
COSIM_LIB := $(COSIM_BUILD)/hw_logic_cosim.so
LOGIC_TB := tests/logic/tb_manchester.sv
LOGIC_FAULT := tests/faults/decoder_split.patch
LOGIC_MISSES := tests/logic/misses.txt
LOGIC_CHECK := python3 tests/logic/check_results.py

.PHONY: cosim test-logic test-logic-tb test-logic-smoke test-logic-fault

cosim: $(COSIM_LIB)

# Build the d_cosim library
# vlnggen names its output after the first .v file that it is given and
# returns 0 even when Verilator fails. The wrapper is therefore linked in
# under a .v name and parsed with -sv, and the library is checked afterwards.
$(COSIM_LIB): $(LOGIC_RTL) $(LOGIC_WRAPPER)
	@echo "cosim: building $@ with vlnggen"
	@rm -rf $(COSIM_BUILD)
	@mkdir -p $(COSIM_BUILD)
	@ln -s ../../$(LOGIC_WRAPPER) $(COSIM_BUILD)/hw_logic_cosim.v
	@cd $(COSIM_BUILD) && ngspice vlnggen -- -sv --top-module hw_logic_cosim \
	    $(addprefix ../../,$(LOGIC_RTL)) hw_logic_cosim.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_BUILD)/vlnggen.log; echo "cosim: vlnggen made no $@"; exit 1; }
	@echo "cosim: done"

test-logic: test-logic-smoke test-logic-tb

# Run the decoder testbench
# Failures listed in the misses file are reported but do not fail the target.
test-logic-tb:
	@echo "test-logic: compiling tb_manchester"
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -Wall -o $(LOGIC_BUILD)/tb_manchester.vvp $(LOGIC_RTL) $(LOGIC_TB)
	@echo "test-logic: running tb_manchester"
	@{ vvp -n $(LOGIC_BUILD)/tb_manchester.vvp; echo $$? > $(LOGIC_BUILD)/tb_manchester.status; } \
	    | tee $(LOGIC_BUILD)/tb_manchester.log
	@$(LOGIC_CHECK) $(LOGIC_BUILD)/tb_manchester.log $(LOGIC_BUILD)/tb_manchester.status \
	    $(LOGIC_MISSES) || { echo "test-logic: tb_manchester FAILED"; exit 1; }
	@echo "test-logic: tb_manchester passed, no unlisted failure"

# Run the cosimulation smoke deck
test-logic-smoke: $(COSIM_LIB)
	@echo "test-logic: running cosim_smoke"
	@mkdir -p $(LOGIC_BUILD)
	@{ ngspice -b tests/logic/cosim_smoke.spice; echo $$? > $(LOGIC_BUILD)/cosim_smoke.status; } \
	    > $(LOGIC_BUILD)/cosim_smoke.log 2>&1
	@grep -E '^(bits_received|recovered_byte|bits_ok) = ' $(LOGIC_BUILD)/cosim_smoke.log || true
	@test "$$(cat $(LOGIC_BUILD)/cosim_smoke.status)" = 0 \
	    && grep -qx 'bits_ok = 8' $(LOGIC_BUILD)/cosim_smoke.log \
	    || { echo "test-logic: cosim_smoke FAILED, see $(LOGIC_BUILD)/cosim_smoke.log"; exit 1; }
	@echo "test-logic: cosim_smoke passed"

# Check that the planted split fault is caught
# The unpatched copy must pass apart from its listed misses, and the patched
# copy must fail at least one case that is not listed. A patched run that
# breaks off (exit 2 from the check) does not count as caught.
test-logic-fault:
	@echo "test-logic-fault: applying $(LOGIC_FAULT) to a copy"
	@rm -rf $(LOGIC_BUILD)/fault
	@mkdir -p $(LOGIC_BUILD)/fault
	@cp -r rtl tests $(LOGIC_BUILD)/fault/
	@cd $(LOGIC_BUILD)/fault && patch -p1 --quiet < $(LOGIC_FAULT)
	@iverilog -g2012 -o $(LOGIC_BUILD)/fault/clean.vvp $(LOGIC_RTL) $(LOGIC_TB)
	@cd $(LOGIC_BUILD)/fault && iverilog -g2012 -o patched.vvp $(LOGIC_RTL) $(LOGIC_TB)
	@echo "test-logic-fault: running the unpatched testbench"
	@{ vvp -n $(LOGIC_BUILD)/fault/clean.vvp > $(LOGIC_BUILD)/fault/clean.log 2>&1; \
	    echo $$? > $(LOGIC_BUILD)/fault/clean.status; }
	@$(LOGIC_CHECK) $(LOGIC_BUILD)/fault/clean.log $(LOGIC_BUILD)/fault/clean.status \
	    $(LOGIC_MISSES) --name unpatched \
	    || { echo "test-logic-fault: unpatched testbench FAILED"; exit 1; }
	@echo "test-logic-fault: running the patched testbench"
	@{ vvp -n $(LOGIC_BUILD)/fault/patched.vvp > $(LOGIC_BUILD)/fault/patched.log 2>&1; \
	    echo $$? > $(LOGIC_BUILD)/fault/patched.status; }
	@$(LOGIC_CHECK) $(LOGIC_BUILD)/fault/patched.log $(LOGIC_BUILD)/fault/patched.status \
	    $(LOGIC_MISSES) --name patched; status=$$?; \
	    test $$status = 1 || { echo "test-logic-fault: fault NOT caught (check status $$status)"; exit 1; }
	@echo "test-logic-fault: fault caught"
