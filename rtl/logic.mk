# Decoder logic targets

LOGIC_RTL := rtl/hw_sync.sv rtl/hw_manchester.sv
LOGIC_WRAPPER := rtl/hw_logic_cosim.sv
LOGIC_BUILD := build/logic
COSIM_BUILD := build/cosim
COSIM_LIB := $(COSIM_BUILD)/hw_logic_cosim.so
LOGIC_TB := tests/logic/tb_manchester.sv
LOGIC_FAULTS := tests/faults/decoder_split.patch tests/faults/decoder_gap_sync.patch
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

# Check that every planted decoder fault is caught
# The unpatched testbench must pass apart from its listed misses, and each patched
# copy must fail at least one case that is not listed. A patched run that
# breaks off (exit 2 from the check) does not count as caught.
test-logic-fault:
	@rm -rf $(LOGIC_BUILD)/fault
	@mkdir -p $(LOGIC_BUILD)/fault
	@echo "test-logic-fault: running the unpatched testbench"
	@iverilog -g2012 -o $(LOGIC_BUILD)/fault/clean.vvp $(LOGIC_RTL) $(LOGIC_TB)
	@{ vvp -n $(LOGIC_BUILD)/fault/clean.vvp > $(LOGIC_BUILD)/fault/clean.log 2>&1; \
	    echo $$? > $(LOGIC_BUILD)/fault/clean.status; }
	@$(LOGIC_CHECK) $(LOGIC_BUILD)/fault/clean.log $(LOGIC_BUILD)/fault/clean.status \
	    $(LOGIC_MISSES) --name unpatched \
	    || { echo "test-logic-fault: unpatched testbench FAILED"; exit 1; }
	@for fault in $(LOGIC_FAULTS); do \
	    name=$$(basename $$fault .patch); copy=$(LOGIC_BUILD)/fault/$$name; \
	    echo "test-logic-fault: applying $$fault to a copy"; \
	    mkdir -p $$copy && cp -r rtl tests $$copy/ \
	        && (cd $$copy && patch -p1 --quiet < $$fault) \
	        && (cd $$copy && iverilog -g2012 -o patched.vvp $(LOGIC_RTL) $(LOGIC_TB)) \
	        || { echo "test-logic-fault: $$name could not be applied or built"; exit 1; }; \
	    echo "test-logic-fault: running the testbench with $$name"; \
	    { vvp -n $$copy/patched.vvp > $$copy/patched.log 2>&1; echo $$? > $$copy/patched.status; }; \
	    $(LOGIC_CHECK) $$copy/patched.log $$copy/patched.status $(LOGIC_MISSES) --name $$name; \
	    status=$$?; \
	    test $$status = 1 || { echo "test-logic-fault: $$name NOT caught (check status $$status)"; exit 1; }; \
	    echo "test-logic-fault: $$name caught"; \
	done
